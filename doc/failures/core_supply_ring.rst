Core supplies through the tap rings
===================================

Capacitance-only extraction makes the rails inside the core ideal, so no
bench saw that the first drawn core returned its tail current through 0.3 um
met2 buses, one via on each source strip and the 0.29 um met1 of the p+ ring,
and fed its loads the same way from the n+ ring. By hand from the drawn widths
(typical sheet resistances, 340 uA of tail current), the tail sources sat 2.6
to 3.9 mV above the VSS label at the middle of the ring's lower side (0.6 to
1.9 mV above its lower corners), the load sources 1.4 to 1.9 mV and the load
resistors' VDD ends 0.8 mV below the VDD label. The replica copies the core
open loop, and 1 mV between their tail sources moves the IF common mode by
about 19 mV.

Fix (layout/arclo_core.py): every source strap of the tails and of the loads
reaches met4 through met2 bands across its rows and columns of stacked cuts,
and each rail is one met4 sheet with one pin: VSS at the middle of the lower
edge of the sheet over the tails, VDD over the bar that joins the load
resistors' VDD ends. The tap rings tie to the sheets at one point each and
carry no branch current. By hand, the tail sources now sit 0.01 to 0.03 mV
above VSS, and the load sources 0.03 to 0.05 mV and the resistors' VDD ends
0.05 mV at most below VDD; the working is in a comment in the script. DRC,
LVS and extraction pass (``signoff run signoff/arclo_core.toml``).
