The model fault after the tail change
=====================================

The planted fault bias_reference_lvt (the reference diode drawn as LVT) was
caught by the iip3 row: with 3/1 um fingers it took the model's IIP3 to
-9.2 dBm at ff_cold. With the reference and the tails at 9/3 um it is no longer
caught (clean-clone CI run of commit c0c857a): the starved pair (gm1 0.3 to
0.55 mS against 2.7 to 3.7 mS) gave -5.6 dBm at ff_hot, and at tt, ss_cold and
ff_cold the model's two-tone run did not finish in 20 minutes.

The pair-sweep IIP3 of such a starved pair, sqrt(4/3 gm1/|gm3|) referred to the
pins, is about -7 dBm at tt, so the row would not fail even with the runs
finished. Milder slips moved it less (signoff sim of the model bench on
copies): the reference with 16 fingers -7.41 and -7.44 dBm at ff_cold and
ss_cold, its fingers at 9/1 um -7.24 and -7.15 dBm, the gate-bias resistor
halved -6.07 dBm, the gate-bias diode as nfet_01v8 -6.12 dBm at ff_cold.

The patch had a second fault of its own: its context lines were the comments
above the reference, and once those comments changed it no longer applied, so
the faults stage ran it for a few seconds and judged nothing (design review
R8-3).

Fix: the model's IIP3 comes from its cubic transconductor alone, so the short
command bench model_pair (``python3 tools/model.py pair``) runs the pair's DC
sweep and the coupling's .ac, about 1 CPU-minute a corner, and prints the same
intercept in closed form. The row iip3_model_fit holds it to the
specification's -8 dBm, and the fault now fails that row. On a patched copy
(``signoff sim signoff/arclo.toml model_pair`` at the four corners) the starved
pair gave -7.34 dBm at tt, -9.13 dBm at ss_cold, -5.43 dBm at ff_hot and
-9.33 dBm at ff_cold: caught at the two cold corners, where the thermal voltage
is smallest. The unpatched bench gives -4.76 dBm at tt. The patch has no
context lines, so its only anchors are the eight device lines it changes, and
it applied with an offset after a comment line was added above them.
