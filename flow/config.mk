# tick_ctrl: design configuration for the stock OpenROAD flow (ORFS), run by flow/run.sh as
#   make -C $FLOW_HOME DESIGN_CONFIG=<project>/flow/config.mk WORK_HOME=<project>/build/flow
# Project paths are resolved from this file's own place, so the project may sit anywhere.

TICK_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TICK_ROOT := $(patsubst %/,%,$(dir $(TICK_FLOW_DIR)))

ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set; it must point at the kit holding sky130A)
endif
TICK_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tick_ctrl
export PLATFORM    = sky130hd

# The source is SystemVerilog (always_ff, logic, sized casts). ORFS reads it through its slang
# front end, Yosys's built-in read_slang, which also takes the platform's clock-gate map; the
# kit cells of the clock gate (sky130_fd_sc_hd__dlclkp_1 and the and2_1 on its clock),
# instantiated by name, resolve to the Liberty black boxes.
export VERILOG_FILES      = $(TICK_ROOT)/rtl/tick_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TICK_FLOW_DIR)/tick_ctrl.sdc
# ORFS reads the SDC again after CTS from a variable of its own (SDC_FILE is erased by then)
export TICK_SDC           = $(TICK_FLOW_DIR)/tick_ctrl.sdc

# ORFS guesses ABC's target from the SDC's period but treats the number as ps; the SDC is in
# ns, so the 10 us period is given here in ps
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# Timing is analysed and repaired at both ends of the kit: slow is ss, 100 C, 1.60 V and fast
# is ff, -40 C, 1.95 V. Synthesis still maps with the platform's typical library.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TICK_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TICK_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
ifneq ($(words $(wildcard $(SLOW_LIB_FILES) $(FAST_LIB_FILES))),2)
  $(error corner Liberty files missing under $(TICK_LIB_DIR))
endif
# The +-5 % derate is in the SDC (set_timing_derate), which every ORFS stage reads back from the
# SDC it wrote before; sky130hd has no platform derate.tcl to add another.

# About 30 cells after synthesis: a fixed 60 um square holds them, the power straps and the
# five pins with room to spare.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# The stock CTS step's own timing repair is skipped; flow/post_cts.tcl reads the SDC again with
# the tree built (propagated clock, derate) and repairs setup and hold at both corners.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TICK_FLOW_DIR)/post_cts.tcl
# a little hold margin over the 0.1 ns of the SDC, so the fixes survive routing
export HOLD_SLACK_MARGIN = 0.05

# sky130_fd_sc_hd__conb_1 (the tie cell) next to some cells breaks the kit's npc.2 rule; it is
# given a site of padding on both sides before every legalisation: detailed placement, the ones
# in CTS and the ones after the repairs in global routing.
export PRE_DETAIL_PLACE_TCL = $(TICK_FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL          = $(TICK_FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TICK_FLOW_DIR)/pad_tie.tcl
