Replica loop without a load to steer at ff_cold
================================================

At ff, 1.98 V, -40 C with resistors low, the 8 kohm load resistors alone
carried the whole branch current. The load PMOS carried 34 pA, VLG sat at the
rail (1.95 V) and the loop gain was below 1 at every frequency, so the IF
common mode (1.091 V) was set by the resistor drop and not by the replica.

Cause: R_L was sized for the gain and the trim step at 1.62 V, where the PMOS
carries most of the current. The corner where the resistor current is largest
and the PMOS threshold lowest at the same time was not among the corners then
simulated.

Fix: R_L is 10.9 kohm and the PMOS is four units of 5/1 um a side, sized to stay
saturated at 1.62 V. The PMOS now carries 36% of the load current at ff_cold
(55 uA) and 71% at ss_cold, and VLG stays 0.42 V or more inside the amplifier's
range at every corner (replica bench, rows vlg_low_margin and vlg_high_margin).
