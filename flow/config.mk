# ---------------------------------------------------------------------------
# config.mk  ORFS design configuration of trim_seq
# ---------------------------------------------------------------------------

export DESIGN_NAME     = trim_seq
export DESIGN_NICKNAME = trim_seq
export PLATFORM        = ihp-sg13g2

export TRIM_SEQ_FLOW  := $(abspath $(dir $(DESIGN_CONFIG)))
export TRIM_SEQ_SDC    = $(TRIM_SEQ_FLOW)/constraint.sdc

export VERILOG_FILES      = $(TRIM_SEQ_FLOW)/../rtl/trim_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TRIM_SEQ_SDC)
export ABC_AREA           = 1

# Every load is 20 fF at most at microsecond timing, and each larger drive
# leaks about twice as much as the one below, so only the x1 cells are used.
# The patterns also match fill_2, fill_4 and fill_8, which the fill step
# places all the same.
export DONT_USE_CELLS = sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The core corners lie on the site and Metal1 grids (0.48 um by 0.42 um,
# rows of 3.78 um). The stock grid needs about 54 um of core for its
# TopMetal straps, and the margin holds its power ring.
export DIE_AREA  = 0 0 96.96 98.28
export CORE_AREA = 18.24 18.90 78.72 79.38
export MAKE_TRACKS       = $(TRIM_SEQ_FLOW)/tracks.tcl
export DONT_BUFFER_PORTS = 1

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.02

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TRIM_SEQ_FLOW)/post_cts.tcl

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------

export FASTROUTE_TCL = $(TRIM_SEQ_FLOW)/fastroute.tcl

# The platform default adds sg13g2_decap_4 and sg13g2_decap_8, which leak
# about 0.4 nA and 0.8 nA each and which the final netlist drops.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
