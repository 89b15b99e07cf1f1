# the same block built of kit flops, to compare core utilisation
export DESIGN_NAME = juxtreg_block
export DESIGN_NICKNAME = juxtreg_block_kit
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/juxtreg_block.v $(BLOCK_DIR)/kit_rstsync.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

export CORE_UTILIZATION = 16
export CORE_ASPECT_RATIO = 0.19
export PLACE_DENSITY = 0.65
