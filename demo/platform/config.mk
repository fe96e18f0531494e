# ORFS platform for the swpecl cells (issue 7). Included from build/demo/platform/config.mk,
# which `python -m swpecl.demo.platform` writes with SWPECL_ROOT and SWPECL_PLATFORM set and
# the row-dependent scripts (make_tracks.tcl, pdn.tcl, tapcell.tcl) beside it.
# Nothing here is copied from the kit's platform: the technology LEF is the kit's, in place.
export PROCESS = ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

export TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF ?= $(SWPECL_ROOT)/lib/lef/swpecl.lef
export TYP_LIB_FILES = $(SWPECL_ROOT)/lib/liberty/swpecl_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(SWPECL_ROOT)/lib/liberty/swpecl_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(SWPECL_ROOT)/lib/liberty/swpecl_fast_1p32V_m40C.lib $(ADDITIONAL_FAST_LIBS)
export LIB_FILES ?= $(TYP_LIB_FILES)
# GDS_FILES and DONT_USE_CELLS come from the LEF and Liberty (platform.py)
include $(SWPECL_PLATFORM)/cells.mk
export GDS_FILES += $(ADDITIONAL_GDS)

# Rows, tracks, taps, power: our 5.04 um site and the 0.42 / 0.48 grid (tech/row.py)
export PLACE_SITE = swpecl_site
export MAKE_TRACKS = $(SWPECL_PLATFORM)/make_tracks.tcl
export PDN_TCL ?= $(SWPECL_PLATFORM)/pdn.tcl
export TAPCELL_TCL ?= $(SWPECL_PLATFORM)/tapcell.tcl
export TAP_CELL_NAME = TAP
# fill cells only: DECAP as fill breaks M1.b on this kit (KIT_NOTES)
export FILL_CELLS ?= FILL8 FILL4 FILL2 FILL1

# Synthesis and repair: our ties and buffers
export TIEHI_CELL_AND_PORT = TIEHI HI
export TIELO_CELL_AND_PORT = TIELO LO
export MIN_BUF_CELL_AND_PORTS = BUF_X2 A Y
export ABC_DRIVER_CELL = BUF_X4
export ABC_LOAD_IN_FF = 6.0
export MATCH_CELL_FOOTPRINT = 1

# Place and route: signals on Metal2-Metal5 (Metal1 holds the pins, rails and tie rings)
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export ROUTING_LAYER_ADJUSTMENT ?= 0.10

# KLayout: a copy of the ORFS ihp-sg13g2 .lyt that names the kit's layer map in place
export KLAYOUT_TECH_FILE = $(SWPECL_PLATFORM)/swpecl.lyt
export RCX_RULES = $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
export FILL_CONFIG = $(FLOW_HOME)/platforms/ihp-sg13g2/fill.json

export PWR_NETS_VOLTAGES ?= VDD 1.2 VDDAO 1.2 VDDH 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
