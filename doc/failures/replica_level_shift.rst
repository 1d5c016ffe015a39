Replica node above the core at ss_cold
======================================

After the loads were rebuilt from the replica's unit device, the core's IF
common mode still sat 23 mV below the replica node at ss_cold (tt -6 mV, ff_hot
+9 mV).

Cause: the level shift's sink was a narrow (1/1 um) copy of the bias diode,
whose corner threshold shift differs from the 3 um diode fingers: it drew
1.46 uA at ss_cold against the 1.94 uA that the 17 returning DAC units put
back into the replica node. The loop made up the difference through the
replica's PMOS, so each core load carried 1.8 uA too little.

Fix: the sink mirrors 17 DAC units of its own, so the current drawn and the
current returned are the same unit current at every corner. The copy error
(replica bench, cm_error_mv) is now under 1 mV at every corner.
