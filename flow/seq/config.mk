# ----------------------------------------------------------------------------
# config.mk  stock flow settings of the pulse sequencer
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/seq.sv
export SDC_FILE        = $(FLOW_DIR)/seq/seq.sdc

include $(FLOW_DIR)/common.mk
