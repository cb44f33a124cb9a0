# Routed controller timing at one corner

set results $::env(RESULTS_DIR)
set report $::env(TIMING_REPORT)

# Load the corner and the routed design
read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Stop on a register without exactly one clock
if { ![check_setup -no_clock -multiple_clock -generated_clocks -loops] } {
    puts stderr "timing.tcl: a register has no clock or several, a generated clock lost its master, or the logic loops"
    exit 1
}

# Write the worst slack and the paths behind it
report_worst_slack -max -digits 3 > $report
report_worst_slack -min -digits 3 >> $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
