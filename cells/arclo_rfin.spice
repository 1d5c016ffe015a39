* ARCLO RF input coupling and gate bias
.subckt arclo_rfin RFP RFN RFGP RFGN VG VSS

* coupling
XCP RFGP RFP sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF against the pair's 16 um^2 gate; met3 plate on the pin
XCN RFGN RFN sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ as XCP

* gate feeds
XRBP VG RFGP VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 k: high-pass near 4 MHz with C_c, far below 2.41 GHz
XRBN VG RFGN VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ as XRBP

* gate bias string
XVGD VG VG vgs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ two pair fingers at 17 uA, near the pair's 10.5 uA a finger
XVGR vgs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=14.2 $ about 0.24 V below the pair's source: the tails' V_DS, 0.1 V over V_dsat at ff_hot
CVG VG VSS 20f
.ends arclo_rfin
