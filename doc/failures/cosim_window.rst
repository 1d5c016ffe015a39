Co-simulation check windows
===========================

Cause: the first co-simulation test deck took each later search's release time
from RST_N still being high at the start of its window, and its checks failed.
ngspice user functions also refuse arguments with spaces.

Fix: each window starts 1 ns after reset falls and is stored in a vector first.
A check counts as passed only if its pass branch runs, so a line that ngspice
cannot evaluate counts as a failure.
