Slow comparator decisions
=========================

Cause: with L = 1 um latch devices and a tail of 55 uA a side, a 1 mV decision
took 3.2 ns at tt and 4.3 ns at ss_cold.

Fix: L = 0.5 um latch devices at equal area and a W = 2 um tail; the decision
takes 1.9 ns at tt and 2.4 ns at ss_cold.
