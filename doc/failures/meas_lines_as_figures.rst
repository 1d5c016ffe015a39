Measure lines read as figures
=============================

Cause: the comparator bench's ``meas`` commands print their own ``name =
value`` lines, which signoff read as figures.

Fix: their output goes to /dev/null, and a start value set before each measure
marks one that failed.
