* ARCLO mixer core
.subckt arclo_core VDD VSS RFGP RFGN LOP LON IFP IFN VBN VLG

* tails: 24 of the bias diode's 3/1 um fingers each, 150 uA a side, gm/ID 13 at tt
XTA src VBN VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=1 nf=24 ad=10.4 as=11.3 pd=79 ps=85
XTB src VBN VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=1 nf=24 ad=10.4 as=11.3 pd=79 ps=85

* transconductor: LVT for 1/f at 5 MHz, gm/ID 15 at 150 uA, W*L 11.2 um^2, fT 6.5 GHz
XPP dp RFGP src VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 nf=8 ad=5.2 as=5.8 pd=42 ps=48
XPN dn RFGN src VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.35 nf=8 ad=5.2 as=5.8 pd=42 ps=48

* switching quad: L 0.15 for fT 16 GHz at the crossing (75 uA), V_GS 0.61 V tt, 0.69 V ss cold
XQ1 IFP LOP dp VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.2 as=4.9 pd=37 ps=44
XQ2 IFN LON dp VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.2 as=4.9 pd=37 ps=44
XQ3 IFN LOP dn VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.2 as=4.9 pd=37 ps=44
XQ4 IFP LON dn VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=4.2 as=4.9 pd=37 ps=44

* loads: LVT PMOS on VLG, W/L 8 so VLG stays above 0.15 V at ss cold (100 uA at V_SD 0.57 V)
XLP IFP VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN IFN VLG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load resistors: 8 kohm, bound R_eff where the PMOS saturates; 1.41 um wide for matching
XRP VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=33.5
XRN VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=33.5

* estimated wire loads
CWS src VSS 10f
CWP dp VSS 8f
CWN dn VSS 8f
CWIP IFP VSS 15f
CWIN IFN VSS 15f
CWLG VLG VSS 10f
.ends arclo_core
