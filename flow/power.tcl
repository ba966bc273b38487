# Routed ganrz_digital at tt after calibration: the sequencer's clock gated off, the selector running
foreach name {TIMING_LIB TIMING_DB TIMING_SDC TIMING_SPEF} {
    if {![info exists ::env($name)]} {
        puts stderr "power: $name is not set"
        exit 1
    }
}

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_DB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set scene [sta::cmd_scene]
set block [ord::get_db_block]

proc running_clock_pins {} {
    set running 0
    foreach pin [all_registers -clock_pins] {
        if {[lindex [get_property $pin activity] 0] > 0} {
            incr running
        }
    }
    return $running
}

proc is_buffer {instance} {
    regexp {^sky130_fd_sc_hd__(clk)?(buf|inv|dly)} [[$instance getMaster] getName]
}

# A buffer outside the selector's module is counted as the selector's when every cell and port that it
# reaches, through other such buffers, is the selector's. This takes in its clock tree and the buffers
# on its own ports and leaves out the buffers on rst_n, which the sequencer shares.
proc reaches_selector_only {start own} {
    set queue [list $start]
    set seen [dict create [$start getName] 1]
    while {[llength $queue] > 0} {
        set queue [lassign $queue instance]
        foreach iterm [$instance getITerms] {
            set net [$iterm getNet]
            if {$net == "NULL" || [$net isSpecial]} {
                continue
            }
            foreach bterm [$net getBTerms] {
                if {![regexp {^(level\[\d\]|shape|d\[\d\])$} [$bterm getName]]} {
                    return 0
                }
            }
            foreach other [$net getITerms] {
                set cell [$other getInst]
                set name [$cell getName]
                if {[dict exists $own $name] || [dict exists $seen $name]} {
                    continue
                }
                if {![is_buffer $cell]} {
                    return 0
                }
                dict set seen $name 1
                lappend queue $cell
            }
        }
    }
    return 1
}

# the selector's cells
set own [dict create]
foreach instance [$block getInsts] {
    if {[string match selector/* [$instance getName]] || [$instance getName] == "selector_clock_buffer"} {
        dict set own [$instance getName] 1
    }
}
set buffers {}
foreach instance [$block getInsts] {
    if {![dict exists $own [$instance getName]] && [is_buffer $instance] && [reaches_selector_only $instance $own]} {
        lappend buffers [$instance getName]
    }
}
foreach name $buffers {
    dict set own $name 1
}
set area 0.0
set microns [$block getDbUnitsPerMicron]
set plain_names [dict create]
foreach name [dict keys $own] {
    set master [[$block findInst $name] getMaster]
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
    dict set plain_names [string map {\\ {}} $name] 1
}

# The database escapes brackets in names and the timing graph does not
set selector_cells {}
foreach cell [get_cells -hierarchical *] {
    if {[dict exists $plain_names [string map {\\ {}} [get_full_name $cell]]]} {
        lappend selector_cells $cell
    }
}
if {[llength $selector_cells] != [dict size $own]} {
    puts stderr "power: [llength $selector_cells] of the selector's [dict size $own] cells found in the timing graph"
    exit 1
}
puts "power selector_cells = [dict size $own]"
puts "power selector_port_and_clock_buffers = [llength $buffers]"
puts "power selector_area_um2 = [format %.1f $area]"

# sequencer after done
# A global activity would skip OpenSTA's propagation and give every clock pin the clock's own
# activity, gated or not, so the activities are set on the inputs and the gate's enable and
# propagated. The gated clock then has no activity.
foreach gate [get_cells -hierarchical *] {
    if {[string match sky130_fd_sc_hd__dlclkp_* [get_property $gate ref_name]]} {
        set_power_activity -pins [get_pins [get_full_name $gate]/GATE] -activity 0 -duty 0
    }
}

# every input held, at either level
set_power_activity -input -activity 0 -duty 0.5
set power [sta::design_power $scene]
puts "power idle_clock_pins_running = [running_clock_pins]"
puts "power idle_w = [lindex $power 3]"

# the selector's flip-flop outputs
set selector_registers {}
foreach cell $selector_cells {
    set name [get_full_name $cell]
    if {[regexp {^selector/(d|pointer|waiting_pointer|phase|waiting_phase)(\[(\d)\])?\$} $name -> register - bit]} {
        foreach pin [get_pins -of_objects $cell] {
            if {[get_property $pin lib_pin_name] == "Q"} {
                lappend selector_registers [list $register $bit $pin]
            }
        }
    }
}
if {[llength $selector_registers] != 16} {
    puts stderr "power: [llength $selector_registers] of the selector's 16 state and data outputs found"
    exit 1
}

# data in each mode
# A random level from 0 to 8 each clock: bits 0 to 2 are high in four of the nine levels and toggle
# with probability 2 (4/9) (5/9) = 0.494, bit 3 is high at level 8 alone and toggles with probability
# 2 (1/9) (8/9) = 0.198. rst_n is held released and shape is static.
set_power_activity -input_ports [get_ports {level[0] level[1] level[2]}] -activity 0.494 -duty 0.444
set_power_activity -input_ports [get_ports {level[3]}] -activity 0.198 -duty 0.111
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

# OpenSTA's propagation through the selector's loops gives every pointer and data flip-flop close to
# one toggle a clock with shape high, so the flip-flops' outputs are set from the algorithm on the
# same random levels. With shape low the state is zero and d[k] = level > k, which is high in 8 - k of
# the nine levels. With shape high every state and data bit toggles in half the clocks and is high in
# half of them, the 4.0 cell toggles a sample of the model's selection.
proc register_activity {shape register bit} {
    if {$shape} {
        return {0.5 0.5}
    }
    if {$register != "d"} {
        return {0 0}
    }
    return [list [expr {2.0 * (8 - $bit) * ($bit + 1) / 81}] [expr {(8 - $bit) / 9.0}]]
}

foreach {mode shape} {thermometer 0 shaped 1} {
    set_power_activity -input_ports [get_ports shape] -activity 0 -duty $shape
    foreach entry $selector_registers {
        lassign $entry register bit pin
        lassign [register_activity $shape $register $bit] activity duty
        set_power_activity -pins $pin -activity $activity -duty $duty
    }
    set power [sta::design_power $scene]
    set selector 0.0
    foreach cell $selector_cells {
        set selector [expr {$selector + [lindex [sta::instance_power $cell $scene] 3]}]
    }
    puts "power ${mode}_clock_pins_running = [running_clock_pins]"
    puts "power ${mode}_w = [lindex $power 3]"
    puts "power ${mode}_selector_w = $selector"
}
exit 0
