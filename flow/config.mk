# OpenROAD flow (ORFS, platform ihp-sg13g2) for the PUFFIN-LADDER band and trim decoder.
# Run through flow/run.sh (`make flow`), which sets FLOW_HOME, WORK_HOME (build/flow) and
# NUM_CORES and then reads the figures with flow/report.tcl.
#
# The decoder is combinational logic with 6 input and 38 output pins, some 90 cells once the
# flow has buffered its ports and sized the output drivers for the switch loads; the die is as
# small as the kit's power ring allows (a core of about 100 um, 20 um inside the die).

PUFFIN_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PUFFIN_ROOT)/rtl/decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PUFFIN_ROOT)/flow/constraint.sdc

# Both timing corners in every step, so that setup is repaired at the slow one and hold at
# the fast one (the platform's Liberty: slow 1.08 V 125 C, fast 1.32 V -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair to 50 ps beyond zero: the flow's multi-corner view and the one-corner reading of
# flow/report.tcl may differ by some tens of ps.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# Floorplan: 150 um square die, 110 um core (ring at 4.5 um outside the core, 16.5 um wide).
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.35

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1..Metal5) and a
# global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(PUFFIN_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PUFFIN_ROOT)/flow/fastroute.tcl

# Filler only: the decap cells break Metal1 spacing (M1.b) beside routed cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
