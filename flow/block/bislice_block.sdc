current_design bislice_block

# Block clock of 500 MHz
set period 2.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads of the specification's port budgets
set data_inputs [get_ports {d[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.8 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 0.8 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# The lane has no fast view yet, so at the fast corner it is timed on its
# typical view with the wider derate that signoff asks of such an instance.
if {[info exists ::env(SIGNOFF_ROLE)] && $::env(SIGNOFF_ROLE) eq "fast"} {
    set_timing_derate -early 0.90 -cell_delay [get_lib_cells */bislice_lane3]
    set_timing_derate -late 1.10 -cell_delay [get_lib_cells */bislice_lane3]
}
