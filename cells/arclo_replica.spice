* ARCLO replica load bias
.subckt arclo_replica VDD VSS VBN VG LOP LON VBP VLG AMPO

* LO common mode
XRCP LOP locm VSS sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 k: loads each LO pin lightly
XRCN LON locm VSS sky130_fd_pr__res_high_po w=0.35 l=107 $ as XRCP
XCCM locm VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: pole at 3 MHz with the two 100 k, far below the LO

* replica branch: a quarter of one core branch, finger for finger as in the core
* 7 of the tails' 56 fingers over two tails, 4 of the 16 pair fingers, 2 fingers of each quad device
* on the LO itself, so its pair sees the core's average drain voltage
XBT1 rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525 $ one tail finger: 7 of the core's 56
XBT2 rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525 $ one tail finger: 7 of the core's 56
XBT3 rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525 $ one tail finger: 7 of the core's 56
XBT4 rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525 $ one tail finger: 7 of the core's 56
XBT5 rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525 $ one tail finger: 7 of the core's 56
XBT6 rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525 $ one tail finger: 7 of the core's 56
XBT7 rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525 $ one tail finger: 7 of the core's 56
XBP1 rd VG rs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ one pair finger: 4 of the core's 32
XBP2 rd VG rs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ one pair finger: 4 of the core's 32
XBP3 rd VG rs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ one pair finger: 4 of the core's 32
XBP4 rd VG rs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ one pair finger: 4 of the core's 32
XBQP1 rnode LOP rd VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ one quad finger on LOP: 2 of XQ1's 8
XBQP2 rnode LOP rd VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ one quad finger on LOP: 2 of XQ1's 8
XBQN1 rnode LON rd VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ one quad finger on LON: 2 of XQ2's 8
XBQN2 rnode LON rd VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ one quad finger on LON: 2 of XQ2's 8
XBL rnode VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one of the core's eight load units
XBR1 VDD rl1 VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ four core load resistors in series
XBR2 rl1 rl2 VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ as XBR1
XBR3 rl2 rl3 VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ as XBR1
XBR4 rl3 rnode VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ as XBR1

* DAC common-mode share
* 8 units, a quarter of the 31.5 units that the DAC puts on each IF side; 0.6/11.4 um as the
* level shift's, about 5% above the DAC's own unit (copy error -1.2 to 3.0 mV in CI)
XU1 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit
XU2 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit
XU3 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit
XU4 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit
XU5 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit
XU6 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit
XU7 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit
XU8 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ DAC unit

* level shift
* The loop holds the replica node about 65 mV above the LO common mode (IF common mode 1.069 to
* 1.074 V in CI). The shift's current is 17 units on VBP mirrored into the sink, and 17 more
* return it to the replica node, so the replica sees no net current whatever the unit current is.
* These units keep the old 0.6/11.4 um: at the DAC's 1.05/20 um their gate load on VBP took
* start-up to 973 ns at ss_cold. At the same VBP they carry about 5% more than a DAC unit.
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
XSD shift_gate shift_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.7 uA diode (17 units); L 2 against CLM
XSI rsh shift_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XSD
XSR rnode rsh VSS sky130_fd_pr__res_high_po w=0.35 l=26.5 $ 25 k: about 65 mV at 17 units

* first stage
XAT atail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ 2 bias fingers: 12.5 uA
XA1 a1 locm atail VSS sky130_fd_pr__nfet_01v8 w=4.33 l=1 nf=1 ad=1.26 as=1.26 pd=9.2 ps=9.2 $ inputs near 1.0 V; L 1 for offset
XA2 a2 rsh atail VSS sky130_fd_pr__nfet_01v8 w=4.33 l=1 nf=1 ad=1.26 as=1.26 pd=9.2 ps=9.2 $ as XA1
XA3 a1 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, LVT for headroom at 1.62 V
XA4 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XA3

* second stage
XA5 AMPO a2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=18 $ 4 times XA4 at 4 times its current: no systematic offset
XA6 AMPO VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.6 pd=13.2 ps=19.7 $ 4 bias fingers: 25 uA

* Miller compensation
XCC AMPO cz sky130_fd_pr__cap_mim_m3_1 w=54 l=54 $ 5.8 pF: phase margin 67 deg or more over corners and crossings (double injection)
XRZ cz a2 VSS sky130_fd_pr__res_high_po w=0.35 l=7 $ 6.5 k nulling resistor: 5 um gave 31 deg at ff_hot

* estimated wire loads
CWR rnode VSS 10f
CWA a2 VSS 5f
CWO AMPO VSS 5f
.ends arclo_replica
