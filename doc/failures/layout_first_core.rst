First drawn core
================

Three faults were met while drawing the mixer core with layout/arclo_core.py.

- The met3 trunks ended 0.05 um short of the via2 enclosure (m3.4 in both DRC
  decks). The trunk ends now extend 0.1 um past the last via.
- A load resistor drawn as two segments joined in metal gained a second head
  (+2.7% in R), which the replica's four whole resistors in series did not
  copy, and cost 23 mV of IF common mode at ff_cold. Each load resistor is now
  one straight strip of 46 um.
- VDD straps in a three-segment version landed outside the n+ ring and were
  open in LVS. They are joined in met1.
