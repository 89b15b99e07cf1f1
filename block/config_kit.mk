# the same block built of kit flops on the same floorplan, to compare core utilisation
export DESIGN_NAME = juxtreg_block
export DESIGN_NICKNAME = juxtreg_block_kit
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/juxtreg_block.v $(BLOCK_DIR)/kit_cells.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

include $(BLOCK_DIR)/shared.mk
