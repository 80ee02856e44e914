FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc

# the flow hands the sdc's period (in ns) to abc as if it were in ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# the chip runs from 1.6 to 1.98 V over -20 to 85 C, and the kit's fastest view stops at 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# port buffers are named, because the resizer picks a delay cell (clkdlybuf4s15_1) on its own
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# fixed floorplan, because the met4 straps find no room in a core sized by utilisation (PDN-0185)
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
