Comparator hysteresis from the latch load
=========================================

Cause: with the StrongARM outputs driving the NAND latch directly, the latch
input's Miller load depended on the held state, which gave +-0.95 mV of
hysteresis.

Fix: two inverters buffer each StrongARM output; the hysteresis is then
+-0.005 mV.
