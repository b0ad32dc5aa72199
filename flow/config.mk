# ============================================================================
#  config.mk      ORFS design settings of the wake-up sequencer
# ============================================================================
# LIFTONE_ROOT is set by flow/run.tcl, which also points WORK_HOME at build/.

export DESIGN_NAME        = liftone_seq
export DESIGN_NICKNAME    = liftone_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(LIFTONE_ROOT)/rtl/liftone_seq.sv
export SDC_FILE           = $(LIFTONE_ROOT)/flow/liftone_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
#  Timing corners
# ----------------------------------------------------------------------------
KIT_LIB_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# ----------------------------------------------------------------------------
#  Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 10 10 50 50
export PLACE_DENSITY     = 0.45

# ----------------------------------------------------------------------------
#  Own report after the final stage
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(LIFTONE_ROOT)/flow/report.tcl
