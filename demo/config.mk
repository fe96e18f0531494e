# swpecl demonstrator (issue 7) on the swpecl platform.
#   make demo     (or: python -m swpecl.demo.block)
# which runs  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=demo/config.mk  in build/demo/block
# after swpecl.demo.platform and swpecl.demo.block have written build/demo/ (floorplan, macro
# views, placement, taps and power-grid scripts: every number from tech/row.py and the LEF).
SWPECL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
DEMO_BUILD := $(SWPECL_ROOT)/build/demo/block
export PLATFORM = swpecl
export PLATFORM_DIR = $(SWPECL_ROOT)/build/demo/platform
export DESIGN_NAME = demo
export DESIGN_NICKNAME = demo

# structural netlist of our cells and blocks: no synthesis
export SYNTH_NETLIST_FILES = $(SWPECL_ROOT)/demo/demo.v
export SDC_FILE = $(SWPECL_ROOT)/demo/demo.sdc
# our cells' LEF with the headers' VDDH_SW made routable (swpecl.demo.block cell_lef)
export SC_LEF = $(DEMO_BUILD)/swpecl.lef
# DIE_AREA / CORE_AREA, and the macros: ADDITIONAL_LEFS/GDS/TYP_LIBS (build/demo/block/macros)
include $(DEMO_BUILD)/floorplan.mk

# the PECL macros and the HV rows (headers, level shifters, their fill) placed by hand
export MACRO_PLACEMENT_TCL = $(DEMO_BUILD)/place.tcl
export MACRO_PLACE_HALO = 2 2
# TAP in the LV rows only (an HV row holds HV cells and FILLn alone)
export TAPCELL_TCL = $(DEMO_BUILD)/tapcell.tcl
# after pdngen: no VDD/VSS Metal2 stripe over an HV cell; the macros' supply pins to the ring
export PRE_PDN_TCL = $(DEMO_BUILD)/pre_pdn.tcl
export POST_PDN_TCL = $(DEMO_BUILD)/post_pdn.tcl

# the netlist is the design: no tie fan-out repair, no resizing (the floorplan's FOOTPRINT_TCL
# hook runs before its repair_timing and marks every instance dont_touch)
export SKIP_REPAIR_TIE_FANOUT = 1
export FOOTPRINT_TCL = $(DEMO_BUILD)/keep.tcl
# but the clock tree may buffer CLK to the mode register
export PRE_CTS_TCL = $(DEMO_BUILD)/cts.tcl

# IR drop (final report) on the supplies whose every pin the grid reaches: not VDD and VSS, whose
# VPB/VNB pins of the FILLn in the HV rows sit in the HV wells with no tie cell, by design
export PWR_NETS_VOLTAGES = VDDAO 1.2 VDDH 3.3
export GND_NETS_VOLTAGES =

export NUM_CORES ?= $(shell nproc)
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PLACE_DENSITY = 0.30
