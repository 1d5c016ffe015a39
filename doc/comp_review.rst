Comparator review figures
=========================

The StrongARM comparator (arclo_comp) is judged by the comp bench. The bench
finds the trip point by a 12-step bisection, times a rising and a falling
decision 1 mV either side of it, and takes the idle current with the clock
gated. It also prints the drain overshoot (overshoot_mv), the largest excess of
v(xcomp.dp) or v(xcomp.dn) over v(vdd) in the two timed runs. Every figure
below comes from the schematic over the row's 20 fixed-seed mismatch samples,
one core a run. The offset is the sigma that signoff prints for the row
comparator_offset; the other figures are the least and greatest of the 20
samples.

Bench guard
-----------

A correct low decision leaves COMP a few nV below ground, which the old guard
read as a failed measure (samples 2, 6 and 9 at ss_cold). With the guard
corrected, all 20 samples of each corner give figures. The comparator is the
one of commit 6c2cc2d, before the drain capacitors. These commands were run:

::

   signoff sim signoff/arclo.toml comp --corner ss_cold --out /tmp/run_comp/guard_ss_cold -j 1
   signoff sim signoff/arclo.toml comp --corner ff_cold --out /tmp/run_comp/guard_ff_cold -j 1
   signoff sim signoff/arclo.toml comp --corner tt --out /tmp/run_comp/guard_tt -j 1
   signoff sim signoff/arclo.toml comp --corner ff_hot --out /tmp/run_comp/guard_ff_hot -j 1

.. list-table::
   :header-rows: 1

   * - corner
     - offset_mv sigma
     - decision_ns
     - overshoot_mv
     - idle_na
   * - tt
     - 0.7154139
     - 1.8886 to 1.9382
     - 494.88 to 497.90
     - 46.763 to 47.763
   * - ss_cold
     - 0.7632888
     - 2.4062 to 2.4489
     - 414.08 to 415.74
     - 37.749 to 39.246
   * - ff_hot
     - 0.7995191
     - 1.9896 to 2.1743
     - 546.89 to 556.52
     - 874.57 to 1047.0
   * - ff_cold
     - 0.7183302
     - 1.3654 to 1.4166
     - 536.58 to 541.04
     - 42.923 to 43.055

Drain overshoot
---------------

As the tail falls at the start of each evaluation, the kit gives about 40 % of
the input pair's channel charge to its drains. On their own capacitance (about
31 fF, fitted from the peaks with 20, 40 and 80 fF added), dp and dn rose up to
0.557 V above VDD at ff_hot and forward-biased the precharge PMOS drains to
their well. A 40 fF MIM capacitor from each drain node to VSS now holds the
peak at 0.230 V. At 105 C the junction then passes about 10^4 times less
current (exp(0.32 V / 32.6 mV)). These commands were run on the comparator
with the capacitors (commit 69c8f9a):

::

   signoff sim signoff/arclo.toml comp --corner tt --out /tmp/run_comp/cell_tt -j 1
   signoff sim signoff/arclo.toml comp --corner ss_cold --out /tmp/run_comp/cell_ss_cold -j 1
   signoff sim signoff/arclo.toml comp --corner ff_hot --out /tmp/run_comp/cell_ff_hot -j 1
   signoff sim signoff/arclo.toml comp --corner ff_cold --out /tmp/run_comp/cell_ff_cold -j 1

.. list-table::
   :header-rows: 1

   * - corner
     - offset_mv sigma
     - decision_ns
     - overshoot_mv
     - idle_na
   * - tt
     - 0.758916
     - 2.3811 to 2.4479
     - 180.52 to 181.54
     - 46.450 to 48.057
   * - ss_cold
     - 0.7488822
     - 2.9680 to 3.0451
     - 142.30 to 143.18
     - 37.749 to 39.246
   * - ff_hot
     - 0.7560375
     - 2.3286 to 2.4736
     - 228.49 to 229.55
     - 853.46 to 1017.7
   * - ff_cold
     - 0.7522463
     - 1.6736 to 1.7380
     - 203.51 to 205.38
     - 42.908 to 43.058

The slower decision stays well inside the 10 ns that the search allows, and
the idle current is unchanged. The bench does not time the precharge. A
transient of the nominal device at ss_cold, 1 mV either side of zero, was
timed from the clock's rising 50 % point to 90 % of VDD on dp, dn and on: the
slowest node now takes 2.86 ns (2.12 ns before), inside the 10 ns clock-high
phase. op and on, which the bench does not measure, still rise 0.17 V above
VDD at ff_hot.

Releasing the precharge about 0.25 ns after the tail turns on was also tried.
It held the peak near 0.18 V at no cost in speed, but a 10 mV shift of one
latch NMOS then moved the nominal trip point by 0.92 mV, against 0.65 mV before
and 0.47 mV with the capacitors, so it was not used.

Offset
------

The capacitors leave the mismatch draws of the other devices in place (the
per-sample offsets before and after correlate at 0.94 to 0.98), and move each
sample's offset by 0.15 to 0.28 mV rms. The 20-sample sigma therefore moves by
up to 0.044 mV either way from corner to corner. A wider comparison was run at
tt outside signoff: ngspice on the deck that signoff wrote for tt sample 1,
with the seed set to 1 to 100 and the bench's own search. Over these 100
seeds the sigma is 0.844 mV without the capacitors and 0.853 mV with them
(ratio 1.010, 95 % bootstrap interval 0.976 to 1.050).

The sigma under 0.7 mV that the 5 mV stretch row of offset after trim needs is
not met, either before or after the change. The 0.715 mV at tt was a
favourable draw of 20 samples: over 100 seeds the comparator gives 0.84 mV,
close to the 0.84 mV that the input pair alone predicts (4.75 mV um over the
square root of 32 um^2). A pair of about 1.5 times the area would be needed.
