* ARCLO analog blocks with the coupling capacitors shorted
* The RF pins drive the pair's gates directly: both plates of each coupling
* capacitor sit on one node, so .ac and .noise see no coupling high-pass. The
* search is left out (the quad is held and the code static in these benches,
* and a deck holds one co-simulated search), so the code bits and the
* comparator's enable are pins.
.include arclo_rails.spice

.subckt arclo_cshort VDD VSS RFP RFN LOP LON IFP IFN IREF CLK COMP_EN
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VG

* analog blocks
* rails between the blocks, estimated until the top level is drawn
Xrails VDD VSS vdd_core vss_core vdd_replica vss_replica vdd_bias vss_bias vdd_dac vss_dac vdd_comp
+ vss_comp arclo_rails
Xbias vdd_bias vss_bias IREF vbn vbp VG arclo_bias
Xrfin RFP RFN RFP RFN VG VSS arclo_rfin
Xcore vdd_core vss_core RFP RFN LOP LON IFP IFN vbn vlg arclo_core
Xreplica vdd_replica vss_replica vbn VG LOP LON vbp vlg vlg arclo_replica
Xdac vdd_dac vss_dac vbp IFP IFN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 arclo_trimdac
Xcomp vdd_comp vss_comp IFP IFN CLK COMP_EN comp arclo_comp

* estimated wire loads, as in arclo
CWIP IFP VSS 20f
CWIN IFN VSS 20f
CWLG vlg VSS 15f
CWVG VG VSS 10f
CWCMP comp VSS 10f
.ends arclo_cshort
