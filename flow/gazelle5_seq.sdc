current_design gazelle5_seq

# Clock
create_clock -name ref -period 6.4 [get_ports ref]
set period [get_property [get_clocks ref] period]
set_clock_uncertainty -setup 0.1 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]

# Port drivers and loads
# The ports sit behind the kit cells of cells/gazelle5_seq.sp: ref leaves an
# inverter, pd a buffer, and each output drives a buffer's input.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports ref]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports pd]
set_load 0.0023 [get_ports {fast ready}]

# Power-down input
# pd has no timing relation to ref. We bound its spread to its loads (the
# synchroniser's reset and the clock gate's enable) to half a period, and leave
# out hold and removal, because the two-stage synchroniser absorbs the release.
set_input_delay 0 -clock ref [get_ports pd]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Outputs
set_output_delay -max [expr {0.2 * $period}] -clock ref [get_ports {fast ready}]
set_output_delay -min 0 -clock ref [get_ports {fast ready}]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
