* ARCLO analog blocks without the search
* The code bits and the comparator's enable are pins, so the model's block
* simulations and the offset benches can set them without a co-simulated search.
.include arclo_rails.spice

.subckt arclo_analog VDD VSS RFP RFN LOP LON IFP IFN IREF CLK COMP_EN
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 COMP

* analog blocks
* rails between the blocks, estimated until the top level is drawn
Xrails VDD VSS vdd_core vss_core vdd_replica vss_replica vdd_bias vss_bias vdd_dac vss_dac vdd_comp
+ vss_comp arclo_rails
Xbias vdd_bias vss_bias IREF vbn vbp vg arclo_bias
Xrfin RFP RFN rfgp rfgn vg VSS arclo_rfin
Xcore vdd_core vss_core rfgp rfgn LOP LON IFP IFN vbn vlg arclo_core
Xreplica vdd_replica vss_replica vbn vg LOP LON vbp vlg vlg arclo_replica
Xdac vdd_dac vss_dac vbp IFP IFN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 arclo_trimdac
Xcomp vdd_comp vss_comp IFP IFN CLK COMP_EN COMP arclo_comp

* estimated wire loads, as in arclo
CWIP IFP VSS 20f
CWIN IFN VSS 20f
CWLG vlg VSS 15f
CWVG vg VSS 10f
CWCMP COMP VSS 10f
.ends arclo_analog
