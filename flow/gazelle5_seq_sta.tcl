# Slow and fast corners of the routed sequencer

set results $::env(SEQ_RESULTS)
set out $::env(SEQ_STA)
set platform $::env(SEQ_PLATFORM)

# Libraries
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Layout and constraints
read_db $results/6_final.odb
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# Parasitics
# The flow's rules hold one typical model. We scale it 11% up for the slow corner and
# 11% down for the fast one, as far as sign-off's maximum and minimum RC lie from it.
# Extract once: adjust_rc scales from the extracted values, and a second extraction
# keeps the last factor.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
foreach {corner factor} {slow 1.11 fast 0.89} {
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $out/$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $out/$corner.spef
}

# Constraint check
check_setup -verbose > $out/check_setup.rpt

# Paths
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -group_path_count 5 \
    -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/${corner}_setup.rpt
  report_checks -scenes $corner -path_delay min -group_path_count 5 \
    -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/${corner}_hold.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

# Slack
set slack [open $out/slack.txt w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $slack "$corner setup [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $slack "$corner hold [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $slack
