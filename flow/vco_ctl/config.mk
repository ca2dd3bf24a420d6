# ----------------------------------------------------------------------------
# config.mk  stock flow settings of the VCO's control
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = vco_ctl
export DESIGN_NICKNAME = vco_ctl
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/vco_ctl.sv
export SDC_FILE        = $(FLOW_DIR)/vco_ctl/vco_ctl.sdc

include $(FLOW_DIR)/common.mk
