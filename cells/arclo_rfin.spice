* ARCLO RF input coupling and gate bias
.subckt arclo_rfin RFP RFN RFGP RFGN VG VSS

* coupling: 2 pF a side, 0.95 of the pin voltage at 2.4 GHz with the pair's 0.1 pF; met3 plate on the pin
XCP RFGP RFP sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCN RFGN RFN sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* gate feeds: 20 kohm, high-pass near 4 MHz with C_c, far below the 2.41 GHz band
XRBP VG RFGP VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRBN VG RFGN VSS sky130_fd_pr__res_high_po w=0.35 l=20

* gate bias string: pair device at the pair's density (10 uA on 2 um), 0.22 V below it for the tails' V_DS
XVGD VG VG vgs VSS sky130_fd_pr__nfet_01v8_lvt w=2.96 l=0.25 nf=1 ad=0.86 as=0.86 pd=6.5 ps=6.5
XVGR vgs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.7
CVG VG VSS 20f
.ends arclo_rfin
