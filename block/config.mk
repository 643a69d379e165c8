# ------------------------------------------------------------------------------
# config.mk         flow settings of the ring block
# ------------------------------------------------------------------------------

export DESIGN_NAME     = eg_ring_block
export DESIGN_NICKNAME = eg_ring_block
export PLATFORM        = sky130hd

export VERILOG_FILES = $(EG_ROOT)/block/eg_ring_block.v \
                       $(EG_ROOT)/block/eg_ring.v \
                       $(EG_ROOT)/block/eg_ring_ctrl.v
export SDC_FILE      = $(EG_ROOT)/block/eg_ring_block.sdc

# views just built, never the committed ones; make block gives EG_CELLS
export ADDITIONAL_LEFS = $(foreach cell,$(EG_CELLS),$(EG_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS  = $(foreach cell,$(EG_CELLS),$(EG_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(foreach cell,$(EG_CELLS),$(EG_ROOT)/build/lib/tt/$(cell).lib)

# The monitor cells are Y = !A in Liberty. Synthesis and repair must never
# pick them as inverters.
export DONT_USE_CELLS = $(EG_CELLS)

# floorplan
export DIE_AREA    = 0 0 190 150
export CORE_AREA   = 10 10 180 140
export PLACE_DENSITY = 0.45

# ring row, placed and fixed before global placement
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(EG_ROOT)/block/place_ring.tcl

# supplies named VPWR and VGND, as the block's pins
export PDN_TCL            = $(EG_ROOT)/block/pdn.tcl
export PWR_NETS_VOLTAGES  = VPWR 1.8
export GND_NETS_VOLTAGES  = VGND 0.0
