LO coupling in the drawn core
=============================

The cal bench at tt with nominal devices gave a pre-trim offset of 1.82 mV on
the extracted core against 0.03 mV on the schematic (``signoff sim
signoff/arclo.toml cal --corner tt --samples 0``, and the same with
``--schematic``).

Cause: the LO reached one side of the pair more than the other, and the
quad mixes that LO down with itself to DC at the IF. In the extraction
(``signoff run signoff/arclo_core.toml``, netlist in
build/signoff/arclo_core/netlists):

- The quad's bottom comb bar (LON) faced the pair's top comb bar (RFGP) across
  1 um: LON to RFGP 0.52 fF, and nothing from LOP to either gate. A p+ tap
  strip between the two bars still left 0.07 fF of poly side coupling in the
  extraction.
- The LOP bar ended one finger short of the LON bar at each end, so it faced
  every dp strap but two of the dn straps only at its ends: LOP to dp
  0.54 fF, LOP to dn 0.48 fF. With the guard lines below alone, the offset
  was still 0.62 mV (the cal command above).

Fix (layout/arclo_core.py): a VSS guard line 0.3 um from each comb of the
pair (a poly line contacted along its length, with li and met1 run out to the
p+ ring), and each shorter comb bar (LOP, RFGN) widened on poly, li and met1
to the span of its partner. The dp and dn trunks, and the IFP and IFN trunks,
now span the same rows. LO to RFGP and RFGN is 0 fF; LOP to dp and dn 0.543
and 0.539 fF, LON to dp and dn 0.578 and 0.567 fF. The pre-trim offset is
-0.06 mV on the extracted core against 0.03 mV on the schematic (the same
two commands). The two-tone IIP2 was not run.
