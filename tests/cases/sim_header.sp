* ============================================================================
* sim_header.sp   stand-in corner header for the sim tests
* ============================================================================
.param vdd=1.2
