Logic case on a decision threshold
==================================

The logic bench's cases were given in mV. After the DAC's step changed, one
case at tt sat 2.7 uV from a decision threshold, inside the comparator's
resolution, and the bench refused to judge it; at ff_hot and ff_cold at 1.98 V
two others did the same.

Fix: cases in mV and the extracted offset are moved to the nearest whole step
from the comparator's offset, half a step from every threshold.
