Replica layout: dummy gates on the replica node
===============================================

The first drawing of the replica (layout/arclo_replica.py) passed DRC and LVS,
but its loop's phase margin on the extracted netlist was 55.6 deg at tt and
57.5 to 58.1 deg at ss_cold, ff_hot and ff_cold, against at least 60 deg, and
against 66.1 to 76.4 deg on the schematic at the same four corners
(``signoff run signoff/arclo_replica.toml``, and ``signoff sim
signoff/arclo_replica.toml replica --schematic`` for the schematic).

Cause: core.finger_block ties each end dummy's gate, drain and source to the
strip beside it. The DAC share was drawn in rows of three units (VDD, rnode,
VDD, rnode) and the level shift in rows of one XR and one XS (rnode, VDD,
shift_gate), so one dummy of each block sat on rnode through all its rows:
210 um^2 of 20 um gate and 116 um^2 of 11.4 um gate, a gate to n-well
capacitance on the node whose pole the loop must stay below. With those two
dummies deleted from the extracted netlist, the tt deck of the same run gave
67.9 deg.

Fix: every row of long PMOS units now ends on VDD, so their dummies tie to
VDD. The DAC share is fifteen rows of two units and a row of the 31st unit
with the two units of the half; the level shift is sixteen rows of two XR or
two XS in turn, with XR17 and XS17 in a row of their own whose two dummies
hold 6.8 um^2 each. Margin after: 67.2 deg (tt), 73.5 (ss_cold), 64.6
(ff_hot), 67.5 (ff_cold), same command, SIGNOFF PASS.

Faults of the drawing met on the way:

- The schematic's estimated wire loads (CWR, CWA, CWO) are ideal capacitors,
  which LVS refuses: the drawn block loses them, and they left
  cells/arclo_replica.spice.
- The capacitors' bottom plates stood 0.56 um from the VDD point's met3
  (capm.2b and capm.11 ask 1.2 and 1.34 um): the resistors and capacitors now
  start 6 um above the n+ ring.
- The level shift's VDD strips, joined below its rows, reached a met4 column
  past the end of the met4 line to the VDD point, and LVS found the XR and XS
  units on a source net of their own: the line now runs on to that column.
