# ORFS configuration of pixel_kit on ihp-sg13g2, the kit's cells only.
# TESSEL_ROOT is the repository's root, as for blocks/pixel, and the mapped
# netlist is made first (make pixel-kit).
export DESIGN_NAME = pixel_kit
export DESIGN_NICKNAME = pixel_kit
export PLATFORM = ihp-sg13g2

# The netlist mapped by synth.tcl, the one that is simulated as SPICE. ORFS's
# own timing-driven mapping of pixel_kit.v would choose other gates.
export VERILOG_FILES = $(TESSEL_ROOT)/build/pixel_kit/pixel_kit.v
export SDC_FILE = $(TESSEL_ROOT)/blocks/pixel_kit/constraint.sdc

# the pixel's floorplan, so that the areas compare
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4.2
export PLACE_DENSITY = 0.55

# The platform's grid has a core ring that needs a wide margin, so the
# pixel's grid is used: Metal1 followpins on a Metal4 and Metal5 ring whose
# sides are the supply pins. Every row is on CoreSite, so the pixel's
# pre_pdn.tcl and post_pdn.tcl have nothing to do here.
export PDN_TCL = $(TESSEL_ROOT)/blocks/pixel/pdn.tcl

# the kit's fill cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export SYNTH_HIERARCHICAL = 0
export PRE_FLOORPLAN_TCL = $(TESSEL_ROOT)/blocks/pixel_kit/pre_floorplan.tcl
