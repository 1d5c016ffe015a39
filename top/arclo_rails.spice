* ARCLO rails between the blocks
* Estimated until the hard block's top level is drawn. The block's VDD and VSS pins meet at one
* star point on each rail, at the core's own supply pins: the core's tail sources and load sources
* reach them on the core's sheets alone, and every other block returns to the same point on a
* strap of its own, so no block's current flows in another's strap. Capacitance-only extraction
* leaves the rails inside a drawn block ideal, so the core's and the replica's drops inside, taken
* by hand from their drawn widths, are added to their straps here.
* The replica copies the core open loop: 1 mV between the core's and the replica's tail sources
* moves the tail current about 1.9 uA and the IF common mode about 19 mV, and the load sources at
* VDD act alike. Each strap below is the one planned for the top level, in the kit's typical sheet
* resistances (met3 and met4 47 mohm/sq, met1 and met2 125 mohm/sq).
* rails = 0 takes every strap out (a run without rails, for the copy error beside it).
.param rails=1

.subckt arclo_rails VDD VSS VDD_CORE VSS_CORE VDD_REPLICA VSS_REPLICA VDD_BIAS VSS_BIAS
+ VDD_DAC VSS_DAC VDD_COMP VSS_COMP
* the core: the star points are its VSS and VDD pins, where its met4 sheets meet the straps; inside,
* by hand from the drawn widths (layout/arclo_core.py), the tail sources sit 0.01 to 0.03 mV above
* VSS at 340 uA and the load sources 0.03 to 0.05 mV below VDD: about 0.08 and 0.23 ohm
RCOREN VSS VSS_CORE {1u + rails * 0.08}
RCOREP VDD VDD_CORE {1u + rails * 0.23}
* the replica beside the core: met4, 10 um wide over 20 um, 2 squares, 0.094 ohm on each rail; inside,
* by hand (layout/arclo_replica.py), 8.8 uV from the tail sources to VSS at 167 uA and 12.6 uV from
* VDD to the load sources at 97 uA: about 0.053 and 0.13 ohm more
RREPN VSS VSS_REPLICA {1u + rails * 0.147}
RREPP VDD VDD_REPLICA {1u + rails * 0.224}
* the bias: met4, 5 um wide over 20 um, 4 squares
RBIASN VSS VSS_BIAS {1u + rails * 0.19}
RBIASP VDD VDD_BIAS {1u + rails * 0.19}
* the trim DAC: met4, 5 um wide over 20 um
RDACN VSS VSS_DAC {1u + rails * 0.19}
RDACP VDD VDD_DAC {1u + rails * 0.19}
* the comparator, whose clocked current stays off the others' straps: met4, 5 um wide over 50 um
RCOMPN VSS VSS_COMP {1u + rails * 0.47}
RCOMPP VDD VDD_COMP {1u + rails * 0.47}
.ends arclo_rails
