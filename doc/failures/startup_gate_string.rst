Start-up with the larger tails
==============================

After the replica change the IF common mode settled in 1010 to 1328 ns at
ss_cold, against 1000 ns.

Cause: the pair's gate bias VG charges the two 2 pF coupling capacitors
through the 20 k gate feeds and its string's own impedance (one pair finger
and 26 k), a time constant near 170 ns, and reached its final value only about
800 ns after the supply. The tails, hence the branch currents, follow VG, and
the replica loop, with the first stage at 6.25 uA, slews 5.8 pF at about
1 V/us, so the common mode collapsed to 0.1 V at 600 ns and recovered late.

Fix: the string carries about 17 uA, twice its old current (two pair fingers over half the resistor, the
same V_DS for the tails). Start-up settles in 369 to 632 ns at the four
corners (signoff sim of the startup bench, nominal devices).
