# tomtrip_cal timing at 50 kHz, read by the flow and by flow/timing.tcl
source /opt/signoff/sdc.tcl

# The platform's config reads clk_period for synthesis, in ns
set clk_period 20000.0
set port_fraction 0.2
set inputs [get_ports {rst_n cmp_logic}]
set outputs [all_outputs]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Port budgets
# rst_n and cmp_logic are asynchronous in use. cmp_logic enters through the two-flop
# synchroniser and rst_n only releases the registers, so we time both as if launched by clk.
# That keeps their paths short and gives both a hold check.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period * $port_fraction}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $port_fraction}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
