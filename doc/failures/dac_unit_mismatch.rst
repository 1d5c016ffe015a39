DAC unit too small for mismatch
===============================

Cause: with a 0.42/8 um unit, 5 of 40 fixed-seed samples at ss_cold, 1.62 V
had a largest step above 1.5 mV (up to 1.72 mV) on the block bench.

Fix: the unit area was doubled at the same W/L (0.6/11.4 um), and the master
doubled in count to keep VBP fast.
