A triode load PMOS over the supply range
========================================

The IF nodes must sit at 1.05 V at a fixed branch current from 1.62 to 1.98 V.
A pfet_01v8_lvt load in triode carries at most its current with VLG at 0.15 V
at 1.62 V, and at least its current at the triode edge (V_SD = V_SG - |V_th|)
at 1.98 V. Both scale with W/L, so their ratio decides for every W/L; it still
moves with L through V_th. Above 1, no W/L carries the same current in triode
at both supplies. At ss_cold it is 1.42 to 1.46 for L 1 to 4 (1.22 at L 0.35),
1.70 to 1.75 with V_SD 0.1 V inside the edge (1.41), and 1.10 to 1.12 with the
IF node at the row's edges, 0.95 V at 1.62 V and 1.15 V at 1.98 V (0.92 at
L 0.35, the only figure below 1 at ss_cold, and it leaves the row no room). At
ff_cold it is 0.98 to 1.03, at tt and ff_hot below 1. Against BSIM4's own
V_dsat, which velocity saturation puts lower, the device never reaches triode
at 1.98 V at ss_cold, and the nominal ratio is 1.04 to 1.75 at the other
corners.

A res_high_po beside the PMOS makes it worse: its share grows with the supply,
so the PMOS must carry less at 1.98 V (84 against 114 uA at ss_cold) while
triode asks for more. The ratio becomes 1.98 at ss_cold, 1.35 at tt and 1.68 at
ff_cold (0.96 at ff_hot).

Cause: the triode current follows V_SD at a fixed gate; the supply moves V_SD
by 0.36 V, and the gate can fall no lower than 0.15 V.

Fix: none in triode. The loads stay replica-biased saturated PMOS devices
(signoff/pending, load_triode). Figures: make triode,
doc/triode_ratio.txt.
