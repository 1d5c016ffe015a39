ARCLO comparator offset for the offset sample
* The comparator bench's stimulus and trip-point search on the sample's cells, run from the
* sample's folder, where header.spice and cells.spice are.
.include header.spice
.include cells.spice
.include comp_stimulus.inc

* comparator and its logic load
Xcomp vdd 0 inp inn clk en comp arclo_comp
CCOMP comp 0 10f

.include comp_search.inc
.end
