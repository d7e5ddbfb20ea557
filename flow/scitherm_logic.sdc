# ============================================================================
# scitherm_logic.sdc  timing constraints of the sensor logic
# ============================================================================

# Times in ns, loads in pF
set clk_period    10000
set io_max_pct    0.3
set io_min_pct    0.05

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set pin_inputs [get_ports {rst_n start test}]
set_input_transition 0.3 [all_inputs]
set_input_delay -clock clk -max [expr {$io_max_pct * $clk_period}] $pin_inputs
set_input_delay -clock clk -min [expr {$io_min_pct * $clk_period}] $pin_inputs

# The comparator is strobed on the falling clock edge, and bs reaches the
# logic through the down-shifter, so it changes in the second half period.
set_input_delay -clock clk -max [expr {0.6 * $clk_period}] [get_ports bs]
set_input_delay -clock clk -min [expr {0.5 * $clk_period}] [get_ports bs]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {$io_max_pct * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
