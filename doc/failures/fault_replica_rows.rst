The swapped-input fault on the replica rows
===========================================

The fault replica_inputs_swapped was moved from if_common_mode (48 start-up
runs with the sampled row) to a replica row. Aimed at replica_copy_error it
was not caught: with positive feedback VLG rails high (1.60 to 1.97 V), but
the core and the whole-branch replica collapse alike and the copy error stays
within 1.4 mV. The phase-margin post also refuses a loop whose gain is below 1
at 1 kHz, which voided every figure of the replica bench.

Fix: the replica deck's operating figures are read by a bench of their own
(replica_op, no post), and the fault is aimed at vlg_high_margin, which the
railed VLG fails at every corner.
