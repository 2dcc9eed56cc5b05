# cdr_ctrl through OpenROAD-flow-scripts' stock asap7 platform (run by `python3 -m skacq.flow`,
# which gives WORK_HOME in its run folder). Only this file, constraint.sdc and post_cts.tcl are
# the project's; every step is the stock flow's.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = cdr_ctrl
export DESIGN_NICKNAME = cdr_ctrl

# SystemVerilog through Yosys's built-in slang front end, all files at once.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/cdr_ctrl.sv $(FLOW_DIR)/../rtl/band_select.sv \
                       $(FLOW_DIR)/../rtl/freq_loop.sv $(FLOW_DIR)/../rtl/phase_loop.sv \
                       $(FLOW_DIR)/../rtl/lock_detect.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# No full-adder cells: the platform's adder map (ADDER_MAP_FILE) puts asap7's FAx1 into the vote
# sums, and the stock post-CTS hold repair then stopped on one of them ("ODB-1200
# InsertBufferBeforeLoads: Load pin .../SN is not connected to net ...", a known fault of the
# resizer with that cell's SN pin) once the logic held a 32-word register of the votes: the adders
# are left to the generic mapping (doc/notes/flow-adder-cells.md).
export ADDER_MAP_FILE =
# The SDC's path under a name of the project's: the flow unsets SDC_FILE before POST_CTS_TCL.
export SKACQ_SDC = $(FLOW_DIR)/constraint.sdc

# Synthesis maps to the slow (SS) corner's cells; placement, the clock tree and every repair
# see both corners, slow (SS) and fast (FF), each with its own Liberty.
export CORNER  = WC
export CORNERS = slow fast
# Low threshold cells, with the super-low ones for repair_timing's swaps on critical paths: with
# regular ones the word's votes, summed and through the phase loop's arithmetic, take 2.7 ns at
# the slow corner before any wire (about 2.0 with low, 1.7 with super-low threshold cells).
export ASAP7_USE_VT = LVT SLVT
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold is repaired with 10 ps to spare: the host's inputs and the reset's release have no least
# delay, and the deserialiser's words change 25 ps or more after the word clock's edge, while the
# tree inside cdr_ctrl delays its registers by about 50 ps at the fast corner.
export HOLD_SLACK_MARGIN = 10

# Floorplan: about 1,750 generic cells of synthesis (rtl/synth.ys) map to about 1,710 asap7 cells
# (222 um2 after synthesis; 2,240 cells and 251 um2 once the flow has added the tree, the ports'
# buffers, the ties and about 110 hold buffers: the flow bench on the three-band logic). A core
# at 40 % leaves room for those and keeps the routing short and on the lower layers; square,
# with 1 um between core and die for the pins.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# The clock tree is built first and timing repaired after it, with the SDC read again once the
# tree exists (post_cts.tcl), so that the port budgets count from the tree's latency.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
