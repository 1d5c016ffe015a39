* ARCLO mixer core
.subckt arclo_core VDD VSS RFGP RFGN LOP LON IFP IFN VBN VLG

* tails
* 56 fingers of the bias diode's 9/3 um: 168 uA a side at V_DS 0.23 to 0.26 V, W/L 3 at 6 uA a finger
XTA1 src VBN VSS arclo_core_tail4 $ four tail fingers
XTA2 src VBN VSS arclo_core_tail4 $ four tail fingers
XTA3 src VBN VSS arclo_core_tail4 $ four tail fingers
XTA4 src VBN VSS arclo_core_tail4 $ four tail fingers
XTA5 src VBN VSS arclo_core_tail4 $ four tail fingers
XTA6 src VBN VSS arclo_core_tail4 $ four tail fingers
XTA7 src VBN VSS arclo_core_tail4 $ four tail fingers
XTB1 src VBN VSS arclo_core_tail4 $ four tail fingers
XTB2 src VBN VSS arclo_core_tail4 $ four tail fingers
XTB3 src VBN VSS arclo_core_tail4 $ four tail fingers
XTB4 src VBN VSS arclo_core_tail4 $ four tail fingers
XTB5 src VBN VSS arclo_core_tail4 $ four tail fingers
XTB6 src VBN VSS arclo_core_tail4 $ four tail fingers
XTB7 src VBN VSS arclo_core_tail4 $ four tail fingers

* transconductor
* LVT for 1/f at 5 MHz; 16 fingers of 4/0.25 um a side: gm/ID 16.5 at ff_hot, W*L 16 um^2
XPP1 dp RFGP src VSS arclo_core_pair4 $ four pair fingers
XPP2 dp RFGP src VSS arclo_core_pair4 $ four pair fingers
XPP3 dp RFGP src VSS arclo_core_pair4 $ four pair fingers
XPP4 dp RFGP src VSS arclo_core_pair4 $ four pair fingers
XPN1 dn RFGN src VSS arclo_core_pair4 $ four pair fingers
XPN2 dn RFGN src VSS arclo_core_pair4 $ four pair fingers
XPN3 dn RFGN src VSS arclo_core_pair4 $ four pair fingers
XPN4 dn RFGN src VSS arclo_core_pair4 $ four pair fingers

* switching quad
* 8 fingers of 3/0.15 um a device: L 0.15 for fT; the replica copies all eight of XQ1 and of XQ2
XQ11 IFP LOP dp VSS arclo_core_quad4 $ four quad fingers
XQ12 IFP LOP dp VSS arclo_core_quad4 $ four quad fingers
XQ21 IFN LON dp VSS arclo_core_quad4 $ four quad fingers
XQ22 IFN LON dp VSS arclo_core_quad4 $ four quad fingers
XQ31 IFN LOP dn VSS arclo_core_quad4 $ four quad fingers
XQ32 IFN LOP dn VSS arclo_core_quad4 $ four quad fingers
XQ41 IFP LON dn VSS arclo_core_quad4 $ four quad fingers
XQ42 IFP LON dn VSS arclo_core_quad4 $ four quad fingers

* load devices: four replica units a side
XLP1 IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica unit; W/L 5 keeps the four saturated at 1.62 V, 45 um^2 for the common mode's mismatch
XLP2 IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica unit
XLP3 IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica unit
XLP4 IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica unit
XLN1 IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica unit
XLN2 IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica unit
XLN3 IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica unit
XLN4 IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica unit

* load resistors
XRP VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ 10.9 k: the PMOS keeps 39% of the load current at ff_cold, 30% or more everywhere
XRN VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ as XRP

.ends arclo_core

* Every finger is its own instance. The kit scales a device's corner threshold shift by its
* total width, so a multi-finger instance would not behave like the drawn fingers, which the
* extraction gives one by one, nor like the replica's few fingers.

* four tail fingers
.subckt arclo_core_tail4 D G VSS
X1 D G VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ the bias diode's finger; 27 um^2 for the tails' copy error against the replica
X2 D G VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ as X1
X3 D G VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ as X1
X4 D G VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=1.305 as=1.398 pd=9.29 ps=9.525 $ as X1
.ends arclo_core_tail4

* four pair fingers
.subckt arclo_core_pair4 D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ 10.5 uA a finger: gm/ID about 16 at ff_hot
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ as X1
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ as X1
X4 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ as X1
.ends arclo_core_pair4

* four quad fingers
.subckt arclo_core_quad4 D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ minimum L for fT; V_GS 0.82 V held at ss_cold
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ as X1
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ as X1
X4 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ as X1
.ends arclo_core_quad4
