Trim span after the tail length change
======================================

With the reference diode and the DAC's fixed share at 9/3 um, the DAC unit
current fell about 5% (150 against 156 nA at tt, schematic), and the trim span
in operation at 1.62 V came to 30.11 mV at ff_hot (sample 1) against 30 mV.

Cause: the fixed share copies one reference finger at a V_DS near 1 V, and the
longer finger has less channel-length modulation, so it copies less.

Fix: the DAC master has 69 units against 72. The span is 31.37 mV at ff_hot
and the largest step 1.333 mV at ss_cold, 1.98 V (trim bench, two samples).
