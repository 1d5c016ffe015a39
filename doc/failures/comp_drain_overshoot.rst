Comparator drain nodes above the supply
=======================================

Cause: as the tail falls at the start of each evaluation, the kit gives about
40 % of the input pair's channel charge to its drains. On their own 31 fF, dp
and dn rose 0.55 V above VDD for about 0.3 ns at ff_hot, which forward-biased
the precharge PMOS drains to their well.

Fix: a 40 fF MIM capacitor from each drain node to VSS. The peak falls to
0.23 V at ff_hot, where the junction passes about 10^4 times less current. The
slower decision (3.0 ns at ss_cold) and precharge (2.9 ns) stay well inside
the 10 ns clock phases. Over 100 mismatch seeds at tt the offset sigma moves
by 1 %.

Releasing the precharge about 0.25 ns after the tail turns on held the peak
near 0.18 V at no cost in speed, but it raised the latch NMOS's share of the
offset by 40 %, so it was not used.
