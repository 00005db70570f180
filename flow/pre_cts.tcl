# ============================================================================
# pre_cts.tcl   delay cells released for the clock tree
# ============================================================================
# The tree builder moves the delay cells' inputs onto its own buffers, which
# a dont_touch cell refuses (ODB-0370). The tree removes no cell, and
# post_cts.tcl marks both again before any repair.
unset_dont_touch [get_cells {window.ref_delay window.fb_delay}]
