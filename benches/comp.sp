StrongARM comparator offset bench
.include comp_stimulus.inc

* comparator and its logic load
Xcomp vdd 0 inp inn clk en comp arclo_comp
CCOMP comp 0 10f

.include comp_search.inc
.end
