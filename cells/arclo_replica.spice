* ARCLO replica load bias
.subckt arclo_replica VDD VSS VBN VG LOP LON VBP VLG AMPO

* LO common mode: 100 kohm from each LO pin, 1 pF to ground
XRCP LOP locm VSS sky130_fd_pr__res_high_po w=0.35 l=107
XRCN LON locm VSS sky130_fd_pr__res_high_po w=0.35 l=107
XCCM locm VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica branch: a quarter of one core branch, every device at the core's density; tail 6 diode fingers
XBT rs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=6 ad=2.6 as=3.5 pd=20 ps=26
XBP rd VG rs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.2 as=2.3 pd=9.2 ps=18
XBQ rnode locm rd VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.3 as=2.3 pd=19 ps=19
XBL rnode VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBR1 VDD rl1 VSS sky130_fd_pr__res_high_po w=1.41 l=33.5
XBR2 rl1 rl2 VSS sky130_fd_pr__res_high_po w=1.41 l=33.5
XBR3 rl2 rl3 VSS sky130_fd_pr__res_high_po w=1.41 l=33.5
XBR4 rl3 rnode VSS sky130_fd_pr__res_high_po w=1.41 l=33.5

* DAC common-mode share: DAC units, 7.9 for a quarter of 31.5 and 13.4 for the level shift's 2.1 uA
XU1 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU2 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU3 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU4 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU5 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU6 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU7 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU8 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU9 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU10 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU11 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU12 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU13 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU14 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU15 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU16 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU17 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU18 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU19 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU20 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XU21 rnode VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=11.4 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* level shift: the loop holds the IF common mode 50 mV above the LO common mode
XSR rnode rsh VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
* sink: a third of a 3/1 um diode finger, 2.1 uA, 52 mV across the 25 kohm
XSI rsh VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage: NMOS pair at 6.25 uA a side, inputs near 1.0 V; tail 2 diode fingers
XAT atail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
XA1 a1 locm atail VSS sky130_fd_pr__nfet_01v8 w=4.33 l=1 nf=1 ad=1.26 as=1.26 pd=9.2 ps=9.2
XA2 a2 rsh atail VSS sky130_fd_pr__nfet_01v8 w=4.33 l=1 nf=1 ad=1.26 as=1.26 pd=9.2 ps=9.2
XA3 a1 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage: 4 times the mirror's width at 4 times its current (4 diode fingers), so no systematic offset
XA5 AMPO a2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=18
XA6 AMPO VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.6 pd=13.2 ps=19.7

* Miller compensation: 2 pF and a nulling resistor; loop unity gain 2 to 12 MHz over the corners
XCC AMPO cz sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XRZ cz a2 VSS sky130_fd_pr__res_high_po w=0.35 l=5

* estimated wire loads
CWR rnode VSS 10f
CWA a2 VSS 5f
CWO AMPO VSS 5f
.ends arclo_replica
