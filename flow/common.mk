# ----------------------------------------------------------------------------
# common.mk  stock flow settings shared by both logic blocks
# ----------------------------------------------------------------------------

export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang

# ---- Corners ---------------------------------------------------------------
# The platform's Liberty copies are an older characterisation (0.1.3) than the
# kit's (0.1.4), so every corner reads the kit's files. Both corners are
# repaired, so hold is fixed at the fast one.
PDK_ROOT ?= /opt/pdk
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- Floorplan ---------------------------------------------------------------
# Each block on a 100 um die. At 30 % utilisation the VCO's control got a
# 41 um core, too narrow for the platform's TopMetal1 straps (PDN-0185).
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows),
# so routing tracks follow it on Metal1 to Metal5.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---- Clock tree ----------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, at the leaves and the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Left to infer its buffers, the tree builder counts the port buffer on P1 (a
# buf_1 that CLK drives) as a clock buffer, skips CLK with CTS-0105 and leaves
# it at fanout 9. The same two buffers that it infers, named, keep the tree.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# ---- Fill ------------------------------------------------------------------------
# Fill goes in after detailed routing, which never checks it, so no decaps
# with their own Metal1 are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- LVS netlist ---------------------------------------------------------------
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
