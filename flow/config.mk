export DESIGN_NAME = ps_seq
export PLATFORM = sky130hd
PDK_ROOT ?= /opt/pdk

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/ps_seq.sv
export SDC_FILE = $(FLOW_SOURCE)/ps_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CORNERS
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# The wake latch clear is registered on the falling edge, so its decode of the
# state has half a period. Synthesis maps all logic for that, and leaves out the
# four-input OR and NOR cells, whose stacked PMOS take over 1 ns at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 2500
export DONT_USE_CELLS = sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor4*
