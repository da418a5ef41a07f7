# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the lock detector
# ----------------------------------------------------------------------------

LOCKDET_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOCKDET_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------ design
export DESIGN_NAME        = dubramp_lockdet
export DESIGN_NICKNAME    = lockdet
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LOCKDET_FLOW)/../rtl/dubramp_lockdet.sv
export SDC_FILE           = $(LOCKDET_FLOW)/lockdet.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------ corners
# Slow is ss at 1.44 V and -40 C, the nearest view below the 1.5 V supply.
# Fast is ff at 1.95 V and -40 C, faster than the design's own 85 C corner.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOCKDET_LIBS)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LOCKDET_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------ floorplan
# The die holds two met4 and two met5 stripes of the stock power grid.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.74 54.4
export PLACE_DENSITY  = 0.40

# ------------------------------------------------------------------ repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
