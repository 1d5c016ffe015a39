Replica loop margin after the load change
=========================================

With the larger load PMOS, the replica loop's phase margin fell to 49 deg at
ff_hot and 52 deg at tt, against 60 deg. The saturated PMOS units give the loop
about four times the transconductance of the old triode unit, so the
unity-gain frequency moved up towards the replica node's pole.

A first fix (3 pF Miller capacitor, 6.5 kohm nulling resistor) read 66 deg or
more on the bench, but the bench was wrong (replica_loop_break.rst): by double
injection it was 57.7 deg at ss_cold and 56.7 deg at ff_hot.

Fix: the Miller capacitor is 5.8 pF (MIM 54 x 54 um) with the 6.5 kohm
resistor. By double injection the margin is 68.0 deg at ss_cold, 69.0 deg at
ff_hot, 67.2 deg at ff_hot_low_supply and 86 deg or more at the other corners
and crossings. Start-up settles in 549 ns at most.
