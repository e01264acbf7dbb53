# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ---------------------------------------------------------------------------

# Clock buffers
# tick drives one flip-flop and one gate, yet the tree builder puts five
# sg13g2_buf_2 on it (0.76 nA of leakage). They are removed, so tick runs
# straight from its port as it did before the tree.
remove_buffers clkbuf_*

# Constraints
# The flow has unset SDC_FILE by this step, so the constraints come in
# under the design's own variable.
set ::clock_tree_built 1
source $::env(TRIM_SEQ_SDC)

# Repair
repair_timing_helper
detailed_placement
