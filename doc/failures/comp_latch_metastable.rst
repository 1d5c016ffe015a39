Comparator latch metastable at the operating point
==================================================

Cause: the symmetric SR latch settled at 0.84 V on both sides at the operating
point, with a 54 uA crowbar current, and spoiled the idle current reading.

Fix: a three-input NAND clears the latch while EN is low, so COMP is 0 at
power-up and while idle.
