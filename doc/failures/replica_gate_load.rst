Replica loop with the larger load gates
=======================================

With the whole-branch replica and the 15/3 um load units, VLG carries about
3 pF of gates against 0.3 pF, and the replica loop's phase margin fell to
28 deg at ss_cold and 41 deg at ff_hot (double injection, schematic).

Cause: two poles moved into the loop's band. The level-shift resistor (25 k)
feeds the amplifier's larger input gate, a pole near 50 MHz at ss_cold, and the
second stage's 25 uA could no longer push its output pole above the crossing.
A larger second-stage current alone made it worse: the 6.5 k nulling resistor,
then well above 1/gm of XA5, put a zero near 5 MHz that lifted the crossing to
50 to 70 MHz.

Tried: a 20 k resistor between the amplifier and the core's load gates kept
1.3 pF out of the loop, but with the gate string still slow the core's VLG
lagged the replica's by 5 to 10 mV during start-up, which the load PMOS turned
into 30 to 70 mV of common mode; once the second stage ran at 50 uA it bought
only 2 deg, so it was dropped.

Fix: 1 pF across the level-shift resistor, the second stage at 50 uA (XA5 sixteen
times XA4), a 2.8 k nulling resistor (1/gm of XA5 at ss_cold) and the first
stage at 6.25 uA (3.1 uA a side). The margin is 63.9 deg or more over the four corners,
the LO crossing and IREF 45 to 55 uA (make ranges, extracted core) and 63.5 deg
at the crossings (make crossings).
