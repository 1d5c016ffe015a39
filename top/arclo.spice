* ARCLO hard block
.include arclo_logic.spice

.include arclo_rails.spice

.subckt arclo VDD VSS RFP RFN LOP LON IFP IFN IREF CLK RST_N LOAD
+ CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* analog blocks
* rails between the blocks, estimated until the top level is drawn
Xrails VDD VSS vdd_core vss_core vdd_replica vss_replica vdd_bias vss_bias vdd_dac vss_dac vdd_comp
+ vss_comp arclo_rails
Xbias vdd_bias vss_bias IREF vbn vbp vg arclo_bias
Xrfin RFP RFN rfgp rfgn vg VSS arclo_rfin
Xcore vdd_core vss_core rfgp rfgn LOP LON IFP IFN vbn vlg arclo_core
Xreplica vdd_replica vss_replica vbn vg LOP LON vbp vlg vlg arclo_replica
Xdac vdd_dac vss_dac vbp IFP IFN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 arclo_trimdac
Xcomp vdd_comp vss_comp IFP IFN CLK comp_en comp arclo_comp

* calibration search
Xcal VDD VSS CLK RST_N LOAD CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 comp
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE comp_en arclo_logic

* estimated wire loads: IF routes to the DAC and comparator, VLG across the core
CWIP IFP VSS 20f
CWIN IFN VSS 20f
CWLG vlg VSS 15f
CWVG vg VSS 10f
.ends arclo
