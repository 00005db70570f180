# ============================================================================
# keep.tcl   phase window delay cells marked dont_touch
# ============================================================================
# Global placement removes buffers (RSZ-0026), and the kit's delay cell counts
# as one. The mark is stored in the database, so every later step keeps it.
set window_delays [get_cells {window.ref_delay window.fb_delay}]
foreach cell $window_delays {
    if {[get_property $cell ref_name] ne "sg13g2_dlygate4sd3_1"} {
        error "[get_full_name $cell] is a [get_property $cell ref_name], not the kit delay cell"
    }
}
set_dont_touch $window_delays
