Common mode with mismatch
=========================

The replica held the IF common mode within 3 mV of its own node for nominal
devices, but with mismatch drawn the common mode's sigma over the 12 samples of
the startup bench was 32, 41, 25 and 29 mV at tt, ss_cold, ff_hot and ff_cold:
the mean + 3 sigma reached 1.203 V at ss_cold against 1.15 V.

Cause: the replica was a quarter of one branch, with seven 3/1 um tail
fingers, one 5/1 um load unit and a 2 um^2 level-shift mirror. The loop copies
every current error of the replica into both IF nodes through about 1.55 V
(162 uA times 9.6 kohm), and the saturated load PMOS runs at a gm/I of about
5.6 per volt. The sensitivities (make mismatch) put 22.4 mV at ss_cold on the
single replica load unit, 17.6 mV on the replica's tails, 7.9 and 6.1 mV on the
core's loads and tails, 5.8 mV on the level-shift mirror and 4.4 mV on the
amplifier.

Fix: the replica is one whole branch of the core (28 tail fingers, 16 pair
fingers, 8 quad fingers on each LO phase, four load units and the core's load
resistor). The tail fingers (and the reference diode's) are 9/3 um and the load
units 15/3 um, at the same W/L, so both sides' threshold errors fall by 3; the
amplifier's inputs are 17 um^2, its mirror 8 um^2 and the level-shift mirror
32 um^2. In the clean-clone CI run of commit c0c857a (extracted core) the
sigma is 9.6, 11.7, 8.3 and 9.2 mV; the sum of the sensitivities is 6.1, 7.6,
5.1 and 5.8 mV (schematic). The cost is supply current, 0.656 against
0.485 mA at tt, and the core's area, 8153 against 2386 um^2.
