* ARCLO mixer core
.subckt arclo_core VDD VSS RFGP RFGN LOP LON IFP IFN VBN VLG

* tails
* 56 fingers of the bias diode's 3/1 um: 162 uA a side at V_DS 0.3 V, gm/ID 12 to 14
XTA1 src VBN VSS arclo_core_tail4
XTA2 src VBN VSS arclo_core_tail4
XTA3 src VBN VSS arclo_core_tail4
XTA4 src VBN VSS arclo_core_tail4
XTA5 src VBN VSS arclo_core_tail4
XTA6 src VBN VSS arclo_core_tail4
XTA7 src VBN VSS arclo_core_tail4
XTB1 src VBN VSS arclo_core_tail4
XTB2 src VBN VSS arclo_core_tail4
XTB3 src VBN VSS arclo_core_tail4
XTB4 src VBN VSS arclo_core_tail4
XTB5 src VBN VSS arclo_core_tail4
XTB6 src VBN VSS arclo_core_tail4
XTB7 src VBN VSS arclo_core_tail4

* transconductor
* LVT for 1/f at 5 MHz; 16 fingers of 4/0.25 um a side: gm/ID 16.5 at ff_hot, W*L 16 um^2
XPP1 dp RFGP src VSS arclo_core_pair4
XPP2 dp RFGP src VSS arclo_core_pair4
XPP3 dp RFGP src VSS arclo_core_pair4
XPP4 dp RFGP src VSS arclo_core_pair4
XPN1 dn RFGN src VSS arclo_core_pair4
XPN2 dn RFGN src VSS arclo_core_pair4
XPN3 dn RFGN src VSS arclo_core_pair4
XPN4 dn RFGN src VSS arclo_core_pair4

* switching quad
* 8 fingers of 3/0.15 um a device: L 0.15 for fT, and the replica takes two fingers of each
XQ11 IFP LOP dp VSS arclo_core_quad4
XQ12 IFP LOP dp VSS arclo_core_quad4
XQ21 IFN LON dp VSS arclo_core_quad4
XQ22 IFN LON dp VSS arclo_core_quad4
XQ31 IFN LOP dn VSS arclo_core_quad4
XQ32 IFN LOP dn VSS arclo_core_quad4
XQ41 IFP LON dn VSS arclo_core_quad4
XQ42 IFP LON dn VSS arclo_core_quad4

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

* Every finger is its own instance. The kit scales a device's corner threshold shift by its
* total width, so a multi-finger instance would not behave like the drawn fingers, which the
* extraction gives one by one, nor like the replica's few fingers.

* four tail fingers
.subckt arclo_core_tail4 D G VSS
X1 D G VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525 $ the bias diode's finger; areas shared along the row
X2 D G VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525
X3 D G VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525
X4 D G VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.435 as=0.466 pd=3.29 ps=3.525
.ends arclo_core_tail4

* four pair fingers
.subckt arclo_core_pair4 D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826 $ 10 uA a finger at ff_hot: gm/ID 16.5
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826
X4 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=0.58 as=0.6525 pd=4.29 ps=4.826
.ends arclo_core_pair4

* four quad fingers
.subckt arclo_core_quad4 D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11 $ minimum L for fT 16 GHz at the crossing
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11
X4 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.11
.ends arclo_core_quad4
