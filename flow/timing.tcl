# Routed ganrz_cal at one Liberty corner, with the flow's extraction
foreach name {TIMING_CORNER TIMING_LIB TIMING_DB TIMING_SPEF TIMING_SDC TIMING_REPORTS} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set corner $::env(TIMING_CORNER)
set reports $::env(TIMING_REPORTS)

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_DB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

check_setup -verbose > $reports/check_setup_$corner.rpt

report_checks -path_delay max -group_path_count 10 -fields {slew cap fanout} -digits 3 \
    > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 10 -fields {slew cap fanout} -digits 3 \
    > $reports/hold_$corner.rpt

set power [sta::design_power [sta::cmd_scene]]
report_power > $reports/power_$corner.rpt

puts "timing corner = $corner"
puts "timing setup_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd max]}]]"
puts "timing hold_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd min]}]]"
puts "timing power_w = [lindex $power 3]"
sta::redirect_string_begin
report_design_area
puts "timing [sta::redirect_string_end]"
set core [[ord::get_db_block] getCoreArea]
set microns [[ord::get_db_block] getDbUnitsPerMicron]
puts "timing core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]"
puts "timing antenna_nets = [check_antennas]"
exit 0
