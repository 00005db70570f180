# ============================================================================
# extract.tcl   delay cells, antennas and parasitics of the routed logic
# ============================================================================
read_db $::env(ROUTED_ODB)

# Delay cells by master
foreach instance [[[[ord::get_db] getChip] getBlock] getInsts] {
    if {[[$instance getMaster] getName] eq "sg13g2_dlygate4sd3_1"} {
        puts "delay_cell [$instance getName]"
    }
}

# Antennas
check_antennas -report_file $::env(ANTENNA_REPORT)

# Parasitics
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)
