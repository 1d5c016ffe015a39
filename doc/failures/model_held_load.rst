Model load taken with the quad held
===================================

The first model took the IF resistance and capacitance from an .ac of the block
with the quad held (LOP 1.4 V, LON 0.6 V), the bench load taken out. Its
conversion gain came out 1.68 dB above the transistors' at tt on the extracted
core (17.54 against 15.86 dB), past the 1 dB the model must hold.

A 15 MHz test current across the IF pins in the transistor gain run, with the
LO running, showed why: the block's own IF resistance falls from 18.7 k held to
13.9 k switching (schematic, tt). At each LO crossing both devices of a quad
pair conduct and join IFP to IFN through their two channels, and the held .ac
never sees that.

Fix: benches/model_load.sp takes the load with the LO running, from a 40 MHz
test current of 2 uA over whole periods (tools/model.py, load_from_injection,
tested on a known RC). The gain error at tt fell to 0.15 dB.
