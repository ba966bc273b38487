# Routed ganrz_digital at one Liberty corner, with the flow's extraction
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
    -format full_clock_expanded > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 10 -fields {slew cap fanout} -digits 3 \
    -format full_clock_expanded > $reports/hold_$corner.rpt

# clock source of every register, walked up the routed clock nets through buffers and inverters
proc clock_source {iterm} {
    while {1} {
        set driver ""
        foreach candidate [[$iterm getNet] getITerms] {
            if {[$candidate getIoType] == "OUTPUT"} {
                set driver $candidate
            }
        }
        if {$driver == ""} {
            return port
        }
        set instance [$driver getInst]
        set master [[$instance getMaster] getName]
        if {[string match sky130_fd_sc_hd__dlclkp_* $master]} {
            return gate
        }
        if {![regexp {^sky130_fd_sc_hd__(clk)?(buf|inv)} $master]} {
            return $master
        }
        set iterm [$instance findITerm A]
    }
}

set clock_gates 0
set gated_registers 0
set free_registers 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [[$instance getMaster] getName]
    if {[string match sky130_fd_sc_hd__dlclkp_* $master]} {
        incr clock_gates
        if {[clock_source [$instance findITerm CLK]] != "port"} {
            puts stderr "timing: the clock gate [$instance getName] is not fed from the clk port"
            exit 1
        }
    } elseif {[regexp {^sky130_fd_sc_hd__(df|sdf|edf)} $master]} {
        set source [clock_source [$instance findITerm CLK]]
        switch $source {
            gate {incr gated_registers}
            port {
                incr free_registers
                puts "timing free_register = [$instance getName]"
            }
            default {
                puts stderr "timing: the clock of [$instance getName] comes from a $source"
                exit 1
            }
        }
    }
}

# running power, with the gate's enable high as in calibration
foreach gate [get_cells -hierarchical *] {
    if {[string match sky130_fd_sc_hd__dlclkp_* [get_property $gate ref_name]]} {
        set_power_activity -pins [get_pins [get_full_name $gate]/GATE] -activity 0 -duty 1
    }
}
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
puts "timing clock_gates = $clock_gates"
puts "timing gated_registers = $gated_registers"
puts "timing free_registers = $free_registers"
exit 0
