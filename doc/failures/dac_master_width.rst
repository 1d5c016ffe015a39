DAC master drawn as one wide device
===================================

Cause: the master mirror of the trim DAC was first one multi-finger device. The
kit scales each corner's threshold shift with the device's total width, so the
ratio to the 0.42 um units moved by 7% at ss_cold (span 31.3 mV against 33.3 mV
at tt on the block bench).

Fix: the master is made of separate unit-sized instances.
