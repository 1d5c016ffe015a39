* ARCLO bias generator

.subckt arclo_bias VDD VSS IREF VBN VBP IVG

* reference diode
* 8 fingers of 3/1 um: gm/ID 13.9 at tt, 12.2 with Vdsat 0.15 V at ff_hot, where the tails need it.
* A tail takes 24 fingers (150 uA), the replica tail 6 (37.5 uA); other legs copy the 3/1 finger.
Xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* tail bias filter
* VBN carries no DC current, so the resistor only isolates the tail gates from the pin.
Xfilter IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=10
Xdecouple VBN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* wire load, tails and replica
Cvbn VBN VSS 20f

* unit current reference
* Each follower holds Vgs(nfet_01v8) - Vgs(nfet_01v8_lvt) across a res_high_po. At equal current
* density this is the threshold difference, 129 mV and within 1% over the three corners, so the
* current is 129 mV / R_poly and follows the mixer's poly loads. The DAC follower (24/4, two
* resistors) matches two fingers of Xref at 12.4 uA, the string follower (12/4) one at 6.2 uA.
* The follower's own Vgs moves with its current, so it follows a resistor corner taken against
* the transistor corner to about 70%.
Xdac_follower VBP VBN dac_source VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Xdac_resistor1 dac_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xdac_resistor2 dac_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
Xvg_follower vg_drain VBN vg_source VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xvg_resistor vg_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20

* trim DAC master
* 80 separate copies of the DAC unit, so the unit carries 1/80 of 12.4 uA (0.155 uA: LSB under 1.5 mV
* at 1.98 V on the mixer load, span over 30 mV at 1.62 V). One wide
* multi-finger device would not do: the kit scales its corner threshold shift by 1/W, which
* moved the mirror ratio by 7% at ss_cold.
Xmaster1 VDD VBP arclo_bias_master4
Xmaster2 VDD VBP arclo_bias_master4
Xmaster3 VDD VBP arclo_bias_master4
Xmaster4 VDD VBP arclo_bias_master4
Xmaster5 VDD VBP arclo_bias_master4
Xmaster6 VDD VBP arclo_bias_master4
Xmaster7 VDD VBP arclo_bias_master4
Xmaster8 VDD VBP arclo_bias_master4
Xmaster9 VDD VBP arclo_bias_master4
Xmaster10 VDD VBP arclo_bias_master4
Xmaster11 VDD VBP arclo_bias_master4
Xmaster12 VDD VBP arclo_bias_master4
Xmaster13 VDD VBP arclo_bias_master4
Xmaster14 VDD VBP arclo_bias_master4
Xmaster15 VDD VBP arclo_bias_master4
Xmaster16 VDD VBP arclo_bias_master4
Xmaster17 VDD VBP arclo_bias_master4
Xmaster18 VDD VBP arclo_bias_master4
Xmaster19 VDD VBP arclo_bias_master4
Xmaster20 VDD VBP arclo_bias_master4
* wire load, trim DAC
Cvbp VBP VSS 10f

* gate string current
* 5:8 mirror of the second follower, about 10 uA.
Xvg_diode vg_drain vg_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
Xvg_mirror IVG vg_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* wire load, gate bias string
Civg IVG VSS 10f

.ends arclo_bias

* four master units
.subckt arclo_bias_master4 VDD VBP
Xfirst VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xsecond VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xthird VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xfourth VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends arclo_bias_master4
