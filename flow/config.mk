# Wake sequencer on sky130hd

# Locate the repository from this file
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
REPO_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design and its sources
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(REPO_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Keep every work folder under build
export WORK_HOME = $(REPO_DIR)/build/flow

# Repair and time at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree, with port delays taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Pass the SDC under a name of its own, because the flow unsets SDC_FILE before CTS.
export SEQUENCER_SDC = $(SDC_FILE)

# Size a small core that still takes two met4 and two met5 straps
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Fix the detailed router's seed
export OR_SEED = 7
