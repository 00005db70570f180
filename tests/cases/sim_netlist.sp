* ============================================================================
* sim_netlist.sp   one-cell netlist for the sim tests
* ============================================================================
.subckt divider top middle bottom
R1 top    middle 1k
R2 middle bottom  3k
.ends divider
