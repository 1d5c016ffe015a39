# ARCLO search logic, stock flow
export DESIGN_NAME = arclo_cal
export PLATFORM = sky130hd

export VERILOG_FILES = logic/arclo_cal.sv
export SDC_FILE = flow/arclo_cal.sdc

# size the die from the cells
# A fixed 40 um die left clock tree legalisation no room (DPL-0036).
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# time slow and fast
# Without corners the stock flow repairs only the typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair hold with margin
# The flow repairs hold to 0.1 ns, not 0, to cover its differences from sign-off's timing.
export HOLD_SLACK_MARGIN = 0.1

# use two threads
export NUM_CORES = 2
