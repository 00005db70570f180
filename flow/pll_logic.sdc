# ============================================================================
# pll_logic.sdc   clocks, port budgets and exceptions of the logic
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# fb runs at its fastest during the band search, 6.708 GHz / 32 or
# 3.376 GHz / 16, about 211 MHz. Its falling-edge registers are clocked
# through an inverter that the tree passes, so they time against fb's falling
# edge without a clock of their own.
create_clock -name fb      -period 4.5 [get_ports fb]
create_clock -name ref_clk -period 5.0 [get_ports ref_clk]

# Delayed clocks of the phase window, one kit delay cell each
create_generated_clock -name ref_delayed -source [get_ports ref_clk] -combinational \
    [get_pins window.ref_delay/X]
create_generated_clock -name fb_delayed  -source [get_ports fb]      -combinational \
    [get_pins window.fb_delay/X]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

set reference_inputs [get_ports {rst_n up write address[*] data[*]}]
set reference_timed  [at_mean_arrival ref_clk]
set feedback_timed   [at_mean_arrival fb]

set_input_delay  {*}$reference_timed -max 2.0 $reference_inputs
set_input_delay  {*}$reference_timed -min 0.1 $reference_inputs
set_input_delay  {*}$feedback_timed  -max 2.0 [get_ports dn]
set_input_delay  {*}$feedback_timed  -min 0.1 [get_ports dn]
set_output_delay {*}$reference_timed -max 2.0 [all_outputs]
set_output_delay {*}$reference_timed -min 0.0 [all_outputs]

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------
# The reference and feedback domains are asynchronous. Every crossing passes a
# two-flop synchroniser or a snapshot that is read only after its done toggle
# has crossed, so each keeps a one-period bound on its skew and no hold check.
set reference_clocks [get_clocks {ref_clk ref_delayed}]
set feedback_clocks  [get_clocks {fb fb_delayed}]
set_max_delay -ignore_clock_latency 4.5 -from $reference_clocks -to $feedback_clocks
set_max_delay -ignore_clock_latency 4.5 -from $feedback_clocks  -to $reference_clocks
set_false_path -hold -from $reference_clocks -to $feedback_clocks
set_false_path -hold -from $feedback_clocks  -to $reference_clocks

# up and dn are sampled at the delayed edge of the clock that starts them. The
# sample is meant to fall inside the pulse, so a hold check there would judge
# the window itself, and hold repair would widen it.
set_false_path -hold -from [get_ports up] -to $reference_clocks
set_false_path -hold -from [get_ports dn] -to $feedback_clocks

# rst_n is asserted asynchronously and released through each domain's own
# synchroniser, so only its assertion keeps a bound.
set_false_path -hold -from [get_ports rst_n]
