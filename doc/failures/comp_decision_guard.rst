Correct comparator decisions voided by the bench
================================================

Cause: the comparator bench marked a failed measure of COMP by a start value
of -1 and tested it as ``prior < 0``. A correct low decision leaves COMP about
0.3 nV below ground, so samples 2, 6 and 9 at ss_cold stopped with "no rising
decision after a falling one", although the comparator had decided in 2.41 ns.

Fix: every measure starts at -1000, far outside the supply range, and only that
value counts as a failed measure. A logic low must lie within 20 % of the
supply of ground, a logic high above 80 %. The stand-in deck's low level can be
set just off ground, and the bisection tests run it 0.2 nV either side of it.
