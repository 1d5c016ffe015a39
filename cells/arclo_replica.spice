* ARCLO replica load bias
.subckt arclo_replica VDD VSS VBN VG LOP LON VBP VLG AMPO

* LO common mode
XRCP LOP locm VSS sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 k: loads each LO pin lightly
XRCN LON locm VSS sky130_fd_pr__res_high_po w=0.35 l=107 $ as XRCP
XCCM locm VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: pole at 3 MHz with the two 100 k, far below the LO

* replica branch: one whole core branch, finger for finger as in the core
* A quarter branch with one load unit let the replica's own mismatch move the IF common mode by a
* sigma of 25 to 41 mV; a whole branch halves that, and the core's larger tail and load fingers do the rest.
* Half the quad fingers sit on each LO phase, so the pair sees the core's average drain voltage.
XBT1 rs VBN VSS arclo_replica_tail4 $ four tail fingers: 28 of the core's 56
XBT2 rs VBN VSS arclo_replica_tail4 $ four tail fingers
XBT3 rs VBN VSS arclo_replica_tail4 $ four tail fingers
XBT4 rs VBN VSS arclo_replica_tail4 $ four tail fingers
XBT5 rs VBN VSS arclo_replica_tail4 $ four tail fingers
XBT6 rs VBN VSS arclo_replica_tail4 $ four tail fingers
XBT7 rs VBN VSS arclo_replica_tail4 $ four tail fingers
XBP1 rd VG rs VSS arclo_replica_pair4 $ four pair fingers: 16 of the core's 32
XBP2 rd VG rs VSS arclo_replica_pair4 $ four pair fingers
XBP3 rd VG rs VSS arclo_replica_pair4 $ four pair fingers
XBP4 rd VG rs VSS arclo_replica_pair4 $ four pair fingers
XBQP1 rnode LOP rd VSS arclo_replica_quad4 $ four quad fingers on LOP: 8 of XQ1's 8
XBQP2 rnode LOP rd VSS arclo_replica_quad4 $ four quad fingers on LOP
XBQN1 rnode LON rd VSS arclo_replica_quad4 $ four quad fingers on LON: 8 of XQ2's 8
XBQN2 rnode LON rd VSS arclo_replica_quad4 $ four quad fingers on LON
XBL1 rnode VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the core's load unit, four as a core side
XBL2 rnode VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XBL1
XBL3 rnode VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XBL1
XBL4 rnode VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XBL1
XBR VDD rnode VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ the core's load resistor

* DAC common-mode share
* The DAC puts 31.5 of its units on each IF side. The share is built from the DAC's own unit
* (1.05/20 um), so it carries the DAC's current at every corner: at 0.6/11.4 um the units ran 5%
* under the DAC's at ss_cold and 3 to 5% over at the fast corners.
XU1 rnode VBP VDD arclo_replica_units10 $ ten DAC units
XU2 rnode VBP VDD arclo_replica_units10 $ ten DAC units
XU3 rnode VBP VDD arclo_replica_units10 $ ten DAC units
XU4 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ the 31st DAC unit
XUH1 rnode VBP uhalf VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ half a unit: two DAC units in series, as one of twice the length
XUH2 uhalf VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ the upper unit of the half

* level shift
* The loop holds the replica node about 65 mV above the LO common mode (IF common mode 1.065 to
* 1.069 V on average over mismatch, clean-clone CI run of 16b328e). The shift's current is 17 units on VBP mirrored into the sink, and 17 more
* return it to the replica node, so the replica sees no net current whatever the unit current is.
* These units keep 0.6/11.4 um: at the DAC's 1.05/20 um their gate load on VBP took start-up to
* 973 ns at ss_cold. Their currents cancel at the replica node whatever their size.
XR1 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR2 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR3 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR4 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR5 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR6 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR7 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR8 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR9 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR10 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR11 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR12 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR13 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR14 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR15 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR16 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XR17 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit returning the shift current
XS1 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS2 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS3 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS4 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS5 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS6 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS7 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS8 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS9 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS10 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS11 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS12 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS13 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS14 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS15 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS16 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XS17 shift_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit feeding the shift mirror
XSD shift_gate shift_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2.7 uA diode (17 units); 32 um^2: at 2 um^2 the pair's mismatch moved the common mode by 5.8 mV
XSI rsh shift_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XSD
XSR rnode rsh VSS sky130_fd_pr__res_high_po w=0.35 l=26.5 $ 25 k: about 65 mV at 17 units
XCSR rsh rnode sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF across XSR: keeps the resistor and the input's gate out of the loop above 6 MHz

* first stage
XAT atail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ one bias finger: 6.25 uA, so gm1 keeps the loop's crossing below the VLG pole
XA1 a1 locm atail VSS sky130_fd_pr__nfet_01v8 w=8.66 l=2 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9 $ inputs near 1.0 V; 17 um^2 for offset, which moves the common mode one to one; drawn as four fingers of 2.165 um a device, AABBBBAA
XA2 a2 rsh atail VSS sky130_fd_pr__nfet_01v8 w=8.66 l=2 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9 $ as XA1
XA3 a1 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, LVT for headroom at 1.62 V; 8 um^2 for offset
XA4 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XA3

* second stage
XA5 AMPO a2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=10.44 pd=66.3 ps=75 $ 16 times XA4 at 16 times its current: no systematic offset
XA6 AMPO VBN VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=3 nf=8 ad=10.44 as=11.75 pd=76.6 ps=86.4 $ 8 bias fingers: 50 uA for the load gates on VLG; at 25 uA the margin was 59 deg at ff_hot

* Miller compensation
XCC AMPO cz sky130_fd_pr__cap_mim_m3_1 w=54 l=54 $ 5.8 pF: phase margin 63.5 deg or more over corners, crossings, the LO crossing and IREF 45 to 55 uA
XRZ cz a2 VSS sky130_fd_pr__res_high_po w=0.35 l=3 $ 2.8 k nulling resistor, 1/gm of XA5 at ss_cold: more left a zero that lifted the crossing to 50 MHz there

.ends arclo_replica

* Every finger is its own instance, as in the core.

* four tail fingers
.subckt arclo_replica_tail4 D G VSS
X1 D G VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ the core's tail finger
X2 D G VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ as X1
X3 D G VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ as X1
X4 D G VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ as X1
.ends arclo_replica_tail4

* four pair fingers
.subckt arclo_replica_pair4 D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ the core's pair finger
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ as X1
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ as X1
X4 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ as X1
.ends arclo_replica_pair4

* four quad fingers
.subckt arclo_replica_quad4 D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ the core's quad finger
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ as X1
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ as X1
X4 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ as X1
.ends arclo_replica_quad4

* ten DAC units
.subckt arclo_replica_units10 D G VDD
X1 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ the DAC's unit source
X2 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
X3 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
X4 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
X5 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
X6 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
X7 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
X8 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
X9 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
X10 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=20 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as X1
.ends arclo_replica_units10
