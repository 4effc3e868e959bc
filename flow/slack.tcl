foreach library $::env(JERWIN_LIBERTY) {
    read_liberty $library
}
read_db $::env(JERWIN_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(JERWIN_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics after the SDC, so that its loads are annotated too
read_spef $::env(JERWIN_RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated
check_setup -verbose

report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout}

puts "worst setup [worst_slack -max]"
puts "worst hold [worst_slack -min]"
