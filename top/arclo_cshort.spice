* ARCLO with the coupling capacitors shorted
.include arclo.spice

* The RF pins drive the pair's gates directly: both plates of each coupling
* capacitor sit on one node, so .ac and .noise see no coupling high-pass.
.subckt arclo_cshort VDD VSS RFP RFN LOP LON IFP IFN IREF CLK RST_N LOAD
+ CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VG

* analog blocks
Xbias VDD VSS IREF vbn vbp VG arclo_bias
Xrfin RFP RFN RFP RFN VG VSS arclo_rfin
Xcore VDD VSS RFP RFN LOP LON IFP IFN vbn vlg arclo_core
Xreplica VDD VSS vbn VG LOP LON vbp vlg vlg arclo_replica
Xdac VDD VSS vbp IFP IFN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 arclo_trimdac
Xcomp VDD VSS IFP IFN CLK comp_en comp arclo_comp

* calibration search
Xcal VDD VSS CLK RST_N LOAD CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 comp
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE comp_en arclo_logic

* estimated wire loads
CWIP IFP VSS 20f
CWIN IFN VSS 20f
CWLG vlg VSS 15f
CWVG VG VSS 10f
.ends arclo_cshort
