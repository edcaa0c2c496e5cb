# ============================================================================
# config.mk: trim register through the stock ihp-sg13g2 flow
# ============================================================================
PARLAD_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# ---------------------------------------------------------------- design
export DESIGN_NAME        = trim_register
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PARLAD_FLOW)/../rtl/trim_register.sv
export SDC_FILE           = $(PARLAD_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.2
export OR_SEED            = 1

# ---------------------------------------------------------------- floorplan
# The platform's power ring needs a core of about 100 um, far more than the
# dozen cells here, so the core is fixed and mostly filler.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20.16 22.68 119.52 117.18
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PARLAD_FLOW)/tracks.tcl

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 holds for clock buffers too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- route
export FASTROUTE_TCL      = $(PARLAD_FLOW)/fastroute.tcl

# Decap cells break rule M1.b, so only plain fillers are placed.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
