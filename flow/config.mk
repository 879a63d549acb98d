# Sequencer on the kit's stock OpenROAD flow (run through flow/run.sh)
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_DIR)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit's own Liberty, the same files that the timing below reads
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The block is far larger than its cells because the platform's power grid
# needs about 54 um of core width for its TopMetal1 straps.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.6

# Repair at both sign-off corners, a little past zero hold slack
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Every output has its own drawn driver, and a port buffer on OUT or OUTB would
# sit in the read access ahead of the output latch.
export DONT_BUFFER_PORTS = 1

# Delay chain, output latch and drivers kept as drawn
export PRE_FLOORPLAN_TCL = $(PROJECT_DIR)/flow/keep_drawn.tcl

# The two drawn clock buffers are the whole clock tree. Every window that
# reads a registered bit opens a single delay cell after the edge, and a tree
# ahead of the registers would eat that margin. CTS is given the port net,
# which has only the first buffer on it, so it builds nothing.
export CTS_ARGS = -clk_nets CLK

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
