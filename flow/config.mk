#------------------------------------------------------------------------------
# config.mk  Stock OpenROAD flow settings for the control logic
#------------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------

export DESIGN_NAME          = $(LLACLK_TOP)
export DESIGN_NICKNAME      = llaclk
export PLATFORM             = sky130hd
export VERILOG_FILES        = $(sort $(wildcard $(LLACLK_RTL)/*.sv))
export SDC_FILE             = $(FLOW_DIR)constraints.sdc

export SYNTH_HDL_FRONTEND   = slang
# Without -noabc the adders become slow ripple chains on sky130hd
export SYNTH_ARGS           = -noabc

#------------------------------------------------------------------------------
# Timing corners
#------------------------------------------------------------------------------

# The hd Liberty stops at 100 C. ss at 100 C and 1.60 V stands for the slow
# corner because its lower supply slows the cells more than the missing 25 C
# would, and ff at -40 C and 1.95 V stands for the fast one.
LIBERTY                     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES       = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN   = 0.05
export HOLD_SLACK_MARGIN    = 0.10

#------------------------------------------------------------------------------
# Floorplan and routing
#------------------------------------------------------------------------------

export CORE_UTILIZATION     = 35
export PLACE_DENSITY        = 0.55
# The grid puts a met4 stripe on the core edge, and its met3 via pads beside
# edge pins on met3 break spacing, so the core stays 4 um inside the die.
export CORE_MARGIN          = 4

# Access vias must lie wholly inside li1 pins. Otherwise pin access can leave
# a 5 nm li1 jog beside a pin (buf_4 output), which check_drc on the final
# database flags although the router's own count is zero.
export VIA_IN_PIN_MIN_LAYER = li1
export VIA_IN_PIN_MAX_LAYER = li1

export OR_SEED              = 1
