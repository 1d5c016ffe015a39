Multi-finger instances against the drawn fingers
================================================

With the drawn core in place of its schematic, the core's IF common mode sat
+33 mV (ss_cold) and -28 mV (ff_hot, ff_cold) from the replica node, against
under 1 mV with the schematic.

Cause: the kit scales a device's corner threshold shift by its total width
(the delvto term has a 7/w part). The schematic's tails were one instance of
w=84 nf=28, while the extraction gives 28 devices of 3 um and the replica had
one instance of 7 fingers: each saw a different corner shift.

Fix: every matched finger of the core, the replica and the bias diode is its
own instance (nf=1), as drawn. The copy error is 0.6 to 0.9 mV on both the
extracted core and the schematic.
