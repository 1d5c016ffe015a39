Running trim levels not settled
===============================

A first running transient started the LO from the DC point with both LO pins at
1.0 V. At tt, 1.98 V (sample 1, code 31, 300 ns) the tail bias VBN sat 0.54 mV
and VBP 0.28 mV off their running values at the start and took some 300 ns to
come in.

With the LO started from the held state, the first trim deck waited 25 ns after
a one-code step and 40 ns after a longer jump. Its levels disagreed with a run
of 150, 60 and 80 ns waits by up to 25 uV, and the largest step by 13 uV (tt,
1.98 V, sample 2: 1.2630 against 1.2499 mV, the step from code 23 to 24); with
45 ns after a longer jump, the steps at ss_cold, 1.98 V were still up to 8.4 uV
off.

Cause: the IF settles from a code step with a time constant of about 5.4 ns
(the running IF resistance and the bench load across the IF capacitance), so a
jump of 23 codes, some 30 mV, needs ten of them to come within a few
microvolts, and a one-code step six. The LO's start from the balanced point
moves the bias nodes, which settle over hundreds of nanoseconds.

Fix: benches/trim.sp starts the LO from the held state (LOP at its peak, LON at
its trough), which leaves VBN 0.14 mV off, and waits 35 ns after a one-code step
and 55 ns after any other. Against the long waits the steps agree within 2.6 uV,
the largest step within 0.6 uV and the span within 9.4 uV (ss_cold and tt, 1.98
V, both samples). The end levels keep up to 26 uV of the bias nodes' slow
settling, which moves the span by 0.03% at most.
