Trim LSB above 1.5 mV on the mixer load
=======================================

Cause: the DAC was first sized on a stand-in IF load of 3.1 kohm per side. On
the real load (triode PMOS in parallel with 8 kohm and the 20 kohm across) the
unit current of 0.173 uA gave a largest step of 1.51 mV at tt, 1.98 V.

Fix: the DAC master has 80 unit copies instead of 72 (unit current 0.155 uA).
The trim bench then gives 1.36 mV at tt, 1.98 V and a span of 38.7 mV at
1.62 V.
