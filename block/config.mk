# routed test block with the project's cells, on the platform's own tracks
export DESIGN_NAME = juxtreg_block
export DESIGN_NICKNAME = juxtreg_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/juxtreg_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# the project's views; the flow view is the committed typical Liberty less the statetable output functions
export ADDITIONAL_LEFS = $(PROJECT_DIR)/lef/ju_rstsync2_1.lef $(PROJECT_DIR)/lef/ju_dedff_1.lef \
	$(PROJECT_DIR)/lef/ju_dedffrn_1.lef $(PROJECT_DIR)/lef/ju_sync2rn_1.lef
export ADDITIONAL_LIBS = $(BLOCK_LIB)
# the platform reads its corner libraries, so the flow view joins the typical one
export ADDITIONAL_TYP_LIBS = $(BLOCK_LIB)
export ADDITIONAL_GDS = $(PROJECT_DIR)/build/gds/ju_rstsync2_1.gds $(PROJECT_DIR)/build/gds/ju_dedff_1.gds \
	$(PROJECT_DIR)/build/gds/ju_dedffrn_1.gds $(PROJECT_DIR)/build/gds/ju_sync2rn_1.gds
export DONT_USE_CELLS += ju_rstsync2_1 ju_dedff_1 ju_dedffrn_1 ju_sync2rn_1

include $(BLOCK_DIR)/shared.mk

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/fixed_rows.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/cts_release.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/cts_freeze.tcl
