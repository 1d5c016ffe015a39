* Calibration logic in co-simulation

.subckt arclo_logic VDD VSS CLK RST_N LOAD CI5 CI4 CI3 CI2 CI1 CI0 COMP
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE COMP_EN

* sample the input pins
Ainput [CLK RST_N LOAD CI5 CI4 CI3 CI2 CI1 CI0 COMP]
+ [logic_clk logic_rst_n logic_load logic_ci5 logic_ci4 logic_ci3 logic_ci2 logic_ci1 logic_ci0
+ logic_comp] logic_input
.model logic_input adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=100p fall_delay=100p)

* run the search
* The first node of each list is the vector's highest bit: din[9] is CLK, dout[7] is CODE5.
Asearch [logic_clk logic_rst_n logic_load logic_ci5 logic_ci4 logic_ci3 logic_ci2 logic_ci1
+ logic_ci0 logic_comp]
+ [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_done
+ logic_comp_en] logic_search
.model logic_search d_cosim(simulation="$ROOT/build/logic/arclo_cal_cosim.so" delay=100p)

* drive the output pins
* The high level is the supply parameter, not the VDD node: the outputs stay at {vdd} while
* a bench ramps VDD, and draw no current from it.
Aoutput [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_done
+ logic_comp_en] [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE COMP_EN] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p)

* wire loads
Cclk CLK VSS 10f
Ccomp COMP VSS 10f
Ccode5 CODE5 VSS 10f
Ccode4 CODE4 VSS 10f
Ccode3 CODE3 VSS 10f
Ccode2 CODE2 VSS 10f
Ccode1 CODE1 VSS 10f
Ccode0 CODE0 VSS 10f
Cdone DONE VSS 10f
Ccomp_en COMP_EN VSS 10f

.ends arclo_logic
