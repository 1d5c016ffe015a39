Replica layout: a dummy device for every row
============================================

Every whole-mixer bench simulates the replica's extracted netlist, and that
netlist held 258 MOS devices, 94 of them dummies (drain, gate and source on
one net; build/signoff/arclo_replica/netlists/arclo_replica.spice after
``signoff run -j 3 signoff/arclo_replica.toml``). ngspice evaluates a dummy
like any other device.

Cause: core.finger_block draws each end dummy as one poly line through all
the stacked diffusion rows of a block, and Magic extracts one device for
each row that the line crosses, so a block of R rows brings 2 R dummies.
The DAC share stood in fifteen rows of two units and a row of three, the
level shift in sixteen rows of two and a row of two: 66 of the 94.

Fix: the long units stand in few long rows, in an n-well of their own
across the whole block (layout/arclo_replica.py). The DAC share is three
rows of eight units and a row of the other seven with XUH1 and XUH2; the
level shift is a row of the 17 XR over a row of the 17 XS. XAT joined XA6's
row, and XSD/XSI and XA3/XA4 are one row each. The netlist now holds 198 MOS
devices and 34 dummies: 22 in blocks of one or two rows (tails 4, quad 4,
pair, loads, input pair, XAT/XA6, XSD/XSI, XA3/XA4, XA5 2 each), 8 in the
DAC share and 4 in the level shift. The block went from 127.44 x 162.06 um
to 231.41 x 79.25 um (20,653 to 18,339 um^2). One row fewer for the DAC
share needs rows of twelve units, 285 um long.

Seventeen units that share drains two by two leave one drain at a row's
end, so each level-shift row starts on a drain. One 0.6 x 11.4 um dummy
therefore stays on rnode and one on shift_gate, as in the earlier row of
XR17 and XS17.

What the long rows cost, from the same run and from ``signoff sim``:

- Wiring on rnode went from 116 to 160 fF, and phase margin fell from
  67.24, 73.56, 64.62 and 67.48 deg to 66.37, 72.57, 63.99 and 66.65 deg
  (tt, ss_cold, ff_hot, ff_cold). A separate rnode bus for the 24 units
  put 13 fF more on rnode and took 0.3 deg more at tt (``signoff sim
  signoff/arclo_replica.toml replica --corner tt``). Their drain strips now
  run straight up into the row above instead.
- Wiring on VBP went from 143 to 256 fF: a row's comb runs its whole
  length, where the stacked rows shared one short comb.
- Start-up settling (``signoff sim signoff/arclo.toml startup --samples
  0``) went from 719 to 740 ns at tt, 788 to 806 at ss_cold, 418 to 431 at
  ff_hot and 665 to 684 at ff_cold, against at most 1000 ns.

Time: ``/usr/bin/time -f %U signoff sim signoff/arclo.toml startup --corner
tt --samples 0 -j 1`` took 35.5 to 40.7 CPU-seconds before (seven runs,
median 38.1) and 32.1 to 35.7 in five of six runs after (45.7 in the
sixth; median 33.7). Run alone under the same single-thread start-up file,
the generated deck took 30.6 to 31.1 s before and 28.7 to 31.5 s after, so
about 2 s of the saving is the simulator's.
