# ----------------------------------------------------------------------
# config.mk   stock-flow configuration of arrsteer_ctrl
# ----------------------------------------------------------------------

HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = arrsteer_ctrl
export DESIGN_NICKNAME = arrsteer_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(abspath $(HERE)/../../rtl/arrsteer_ctrl.sv)
export SDC_FILE        = $(HERE)/constraint.sdc

#==== corners ===========================================================
# The platform lists only the typical Liberty, so both corners are
# named here, or the flow stops at its first read_liberty.

SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

#==== floorplan and placement ===========================================

export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.70

#==== timing repair =====================================================

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100
