A triode load PMOS over the supply range
========================================

The IF nodes must sit at 1.05 V at a fixed branch current from 1.62 to 1.98 V.
A pfet_01v8_lvt load in triode carries at most its current with VLG at 0.15 V
at 1.62 V, and at least its current at the triode edge (V_SD = V_SG - |V_th|)
at 1.98 V. Both scale with W/L, so their ratio decides for every W/L; it still
moves with L through V_th. Above 1, no W/L carries the same current in triode
at both supplies. At ss_cold it is 1.42 to 1.46 for L 1 to 4 (1.22 at L 0.35),
1.70 to 1.75 with V_SD 0.1 V inside the edge (1.41), and 1.16 to 1.19 with the
IF node as far toward the row's edges as the CI run's 3-sigma spread allows
(0.972 V at 1.62 V, 1.128 V at 1.98 V); 0.98 at L 0.35, the only figure below
1 at ss_cold, for a device that BSIM4's V_dsat puts out of triode (31 mV short
at 1.62 V). At tt, ff_hot and ff_cold it is below 1 by the threshold
criterion. Against BSIM4's own
V_dsat, which velocity saturation puts lower, the device never reaches triode
at 1.98 V at ss_cold, and the nominal ratio is 1.04 to 1.75 at the other
corners.

A res_high_po beside the PMOS makes it worse: its share grows with the supply,
so the PMOS must carry less at 1.98 V (90 against 120 uA at ss_cold) while
triode asks for more. At the pair's current the ratio becomes 1.95 at ss_cold,
1.31 at tt and 1.61 at ff_cold (0.92 at ff_hot).

Cause: the triode current follows V_SD at a fixed gate; the supply moves V_SD
by 0.36 V, and the gate can fall no lower than 0.15 V.

Fix: none in triode. The loads stay replica-biased saturated PMOS devices
(signoff/pending, load_triode). Figures: make triode,
doc/triode_ratio.txt.
