# swpecl smoke block on the swpecl platform (issue 7 groundwork).
#   make demo-smoke          (or: python -m swpecl.demo.smoke)
# which runs  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=demo/smoke/config.mk  in build/demo/smoke
# after swpecl.demo.platform and the netlist generator have written build/demo/.
SWPECL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export PLATFORM = swpecl
export PLATFORM_DIR = $(SWPECL_ROOT)/build/demo/platform
export DESIGN_NAME = smoke
export DESIGN_NICKNAME = smoke

# a structural netlist of our cells (swpecl.demo.smoke): no synthesis
export SYNTH_NETLIST_FILES = $(SWPECL_ROOT)/build/demo/smoke/smoke.v
export SDC_FILE = $(SWPECL_ROOT)/demo/smoke/smoke.sdc
# DIE_AREA / CORE_AREA on the site and row grid, sized from the netlist
include $(SWPECL_ROOT)/build/demo/smoke/floorplan.mk

export NUM_CORES ?= $(shell nproc)
export SKIP_LAST_GASP = 1
# keep the netlist's own buffers: timing-driven global placement starts with remove_buffers
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
