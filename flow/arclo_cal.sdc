# ARCLO search constraints

current_design arclo_cal

# define the clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# derate every path
# The flow has no variable for this; set here, it reaches 6_final.sdc.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive from analog blocks
# The pins are driven by minimum-size analog stages (the comparator's SR latch, the block's
# pin buffers), so a unit inverter stands for them.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs -no_clocks]

# load with analog gates
# The outputs drive DAC switch gates and the comparator's clock gate over about 100 um of wire:
# 10 fF in the library's pF.
set_load 0.010 [all_outputs]

# budget the block pins
# The other pins are the block's analog-side pins, with no timing given from outside; a fifth of
# the period on each side is the usual budget.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports {rst_n load code_in[*]}]
set_output_delay $io_delay -clock clk [get_ports {code[*] done}]

# settle comp after the falling edge
# The StrongARM evaluates while clk is low, and its SR latch settles within 2 ns of the fall.
set_input_delay 2.0 -clock clk -clock_fall [get_ports comp]

# settle comp_en before the falling edge
# The comparator's clock gate opens when clk falls, so comp_en has only the high phase.
set_output_delay 1.0 -clock clk -clock_fall [get_ports comp_en]

# leave the reset pin untimed
# rst_n is asynchronous: release_sync retimes its release, so no path from the pin is timed.
set_false_path -from [get_ports rst_n]
