Replica loop margin after the load change
=========================================

With the larger load PMOS, the replica loop's phase margin fell to 49 deg at
ff_hot and 52 deg at tt (unity gain 15 to 20 MHz), against 60 deg.

Cause: the saturated PMOS units give the loop about four times the
transconductance of the old triode unit, so the unity-gain frequency moved up
towards the replica node's pole.

Fix: the Miller capacitor grew from 2 to 3 pF (MIM 38 x 38 um) and the nulling
resistor from 4.6 to 6.5 kohm. The margin is 66 deg at ff_hot and 85 to 110 deg
elsewhere, with a gain margin of 9 dB or more.
