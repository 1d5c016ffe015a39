* ARCLO mixer core
.subckt arclo_core VDD VSS RFGP RFGN LOP LON IFP IFN VBN VLG

* tails
XTA src VBN VSS VSS sky130_fd_pr__nfet_01v8 w=84 l=1 nf=28 ad=12.18 as=13.05 pd=92.12 ps=98.7 $ 28 of the bias diode's 3/1 fingers: 162 uA at V_DS 0.3 V
XTB src VBN VSS VSS sky130_fd_pr__nfet_01v8 w=84 l=1 nf=28 ad=12.18 as=13.05 pd=92.12 ps=98.7 $ shares src with XTA, so the pair sees one node

* transconductor
XPP dp RFGP src VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.25 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ LVT for 1/f at 5 MHz; 16 fingers of 4 um: gm/ID 16.5 at ff_hot, W*L 16 um^2
XPN dn RFGN src VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.25 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ mirror of XPP

* switching quad
XQ1 IFP LOP dp VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ L 0.15 for fT; 3 um fingers so the replica takes two of them
XQ2 IFN LON dp VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ as XQ1
XQ3 IFN LOP dn VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ as XQ1
XQ4 IFP LON dn VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ as XQ1

* load devices: four replica units a side
XLP1 IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica unit; L 1 keeps r_o above 50 k
XLP2 IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica unit
XLP3 IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica unit
XLP4 IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica unit
XLN1 IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica unit
XLN2 IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica unit
XLN3 IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica unit
XLN4 IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica unit

* load resistors
XRP VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ 10.9 k: the PMOS keeps 30% of the current at ff_cold
XRN VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ as XRP

.ends arclo_core
