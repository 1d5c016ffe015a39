* ARCLO bias generator

.subckt arclo_bias VDD VSS IREF VBN VBP IVG

* reference diode
* 8 fingers of 9/3 um, 6.25 uA each, one instance a finger as in the tails: the tails' density
Xref1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ one 9/3 um finger at 6.25 uA, as a tail finger
Xref2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ one 9/3 um finger at 6.25 uA, as a tail finger
Xref3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ one 9/3 um finger at 6.25 uA, as a tail finger
Xref4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ one 9/3 um finger at 6.25 uA, as a tail finger
Xref5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ one 9/3 um finger at 6.25 uA, as a tail finger
Xref6 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ one 9/3 um finger at 6.25 uA, as a tail finger
Xref7 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ one 9/3 um finger at 6.25 uA, as a tail finger
Xref8 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ one 9/3 um finger at 6.25 uA, as a tail finger

* tail bias filter
Xfilter IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ VBN carries no DC current: isolates the tail gates only
Xdecouple VBN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against the tails' gate charge
Cvbn VBN VSS 20f

* gate string current
* The follower holds Vgs(nfet_01v8) - Vgs(nfet_01v8_lvt) across a res_high_po. At equal density this
* is the threshold difference, 107 to 109 mV over the corners with the 9/3 um reference (129 mV with
* 3/1 um), so the current follows 1/R_poly.
Xvg_follower vg_drain VBN vg_source VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ W/L 3 at 5.2 uA: near one Xref finger's density
Xvg_resistor vg_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20.8 k: 5.2 uA
Xvg_diode vg_drain vg_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ L 2 for the mirror's match
Xvg_mirror IVG vg_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 ad=4.64 as=5.8 pd=36.6 ps=45.8 $ 16:5 of the diode, about 17 uA into the string: at 10 uA the gate bias took 800 ns to charge the coupling capacitors at ss_cold
Civg IVG VSS 10f

* trim DAC master current
* The step is 2 I_u R_eff, with R_eff the load resistor in parallel with the fixed 10 kohm that
* the IF load puts on each side. I_u is therefore split the same way: about 40% follows 1/R_poly
* and 60% is a fixed copy of IREF (44 and 56% with the 3/1 um reference), so the step holds over resistor corners.
Xdac_follower VBP VBN dac_source VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=4 nf=2 ad=1.363 as=2.726 pd=9.98 ps=19.96 $ W/L 2.35 at 4.1 uA: near one Xref finger's density
Xdac_resistor dac_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25.8 $ 26.2 k: 4.1 uA, the 1/R_poly share
Xdac_fixed VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ one Xref finger: 6.25 uA, the fixed share
Cvbp VBP VSS 10f

* trim DAC master
* 67 separate copies of the DAC unit carry the master current, so each unit carries 3% more than
* with 69. With the LO running the quad's crossings bring the IF steps to 0.73 to 0.83 of their
* held values (trim bench, CI run of ff34248, every corner, supply and sample). On the
* trim bench's levels with the LO running (two samples), 69 copies left the span at 31.45 mV at
* ff_hot, 1.62 V, short of the 31.5 mV that keeps 5% over the row; with 67 the span is 32.35 mV
* there and the largest step 1.404 mV at ss_cold, 1.98 V, under the 1.425 mV that keeps 5% under
* the row (the worst of every corner and supply). One wide multi-finger device would not do: the
* kit scales its corner threshold shift by 1/W, which moved the mirror ratio by 7% at ss_cold.
Xmaster1 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster2 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster3 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster4 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster5 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster6 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster7 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster8 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster9 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster10 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster11 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster12 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster13 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster14 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster15 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster16 VDD VBP arclo_bias_master4 $ four DAC units
Xmaster17 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ one DAC unit, the 65th
Xmaster18 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ one DAC unit, the 66th
Xmaster19 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ one DAC unit, the 67th

.ends arclo_bias

* four master units
.subckt arclo_bias_master4 VDD VBP
Xfirst VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ the DAC unit itself
Xsecond VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ the DAC unit itself
Xthird VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ the DAC unit itself
Xfourth VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ the DAC unit itself
.ends arclo_bias_master4
