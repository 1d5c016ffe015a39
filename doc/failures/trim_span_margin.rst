Trim span without its margin
============================

With both trim rows judged on levels read with the LO running, the DAC master's
69 units left the span at 31.45 and 31.49 mV at ff_hot, 1.62 V (samples 1 and
2), under the 31.5 mV that keeps 5% over the 30 mV row; the largest step was
1.334 mV at ss_cold, 1.98 V (sample 2, code 23 to 24), against 1.425 mV for the
same margin under the 1.5 mV row (trim bench, two samples at each of the two
corners).

Cause: the count had been set against the 30 mV row itself
(trim_fixed_share_length.rst), and the span and the step move together with the
unit current, about 1.5% a unit.

Fix: 67 master units. At every corner and supply, both samples, the span is
32.35 mV at worst (ff_hot, 1.62 V, sample 1) and the largest step 1.404 mV at
worst (ss_cold, 1.98 V, sample 2, code 7 to 8). The step rose 5.2% for a 3%
larger unit: with two fewer instances in the bias block every later device
draws a different mismatch, and sample 2's largest step moved to another carry.
Both margins hold with 67; by 1.5% a unit, 68 would leave the span 1.3% above
31.5 mV and 66 would put the step at about 1.425 mV on this draw (neither run).
