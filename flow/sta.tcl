# ----------------------------------------------------------------
# sta.tcl : sign-off timing of the routed pincyc_seq, one corner
# ----------------------------------------------------------------
# Every switch control ends at a register clock pin added to the routed netlist (STA_NETLIST),
# standing for the analog switch it drives. OpenSTA infers a clock-gating check only at a gate
# whose output clocks a register, so without these sinks the phase-select gates would go
# unchecked. The netlist stays flat, so that the extraction annotates the port nets too.
foreach name {STA_LEF STA_LIBERTY STA_NETLIST STA_TOP STA_SPEF STA_SDC STA_GATED STA_LOADS} {
    if {![info exists ::env($name)]} {
        puts "error $name is not set"
        exit 1
    }
}

foreach lef $::env(STA_LEF) {
    read_lef $lef
}
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_spef $::env(STA_SPEF)
report_parasitic_annotation
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ---------------- figures ----------------
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -path_group {{gated clock}} -path_delay min_max -group_path_count 1000 -endpoint_path_count 1 -format end
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ---------------- phase gates ----------------
# A phase gate is a cell whose output carries a phase and one of whose inputs does not (its
# select). Each line gives a gated output, its phase gates and those without a gating check.
set checked {}
foreach path [find_timing_paths -path_group {{gated clock}} -path_delay min_max \
                  -group_path_count 100000 -endpoint_path_count 1] {
    dict set checked [get_full_name [get_cells -of_objects [get_property $path endpoint]]] 1
}

foreach port $::env(STA_GATED) {
    set gates {}
    set unchecked {}
    foreach cell [get_fanin -to [get_ports $port] -flat -only_cells] {
        set clocked_output 0
        set select 0
        foreach pin [get_pins -of_objects $cell] {
            set direction [get_property $pin direction]
            if {$direction == "output" && [sta::is_clock $pin]} {
                set clocked_output 1
            } elseif {$direction == "input" && ![sta::is_clock $pin]} {
                set select 1
            }
        }
        if {$clocked_output && $select && [get_full_name $cell] != ""} {
            set name [get_full_name $cell]
            lappend gates $name
            if {![dict exists $checked $name]} {
                lappend unchecked $name
            }
        }
    }
    puts "gated $port [llength $gates] [llength $unchecked] $unchecked"
}

# ---------------- phase delays ----------------
# delay from each phase pin to each output it reaches, latest and earliest with the derate
foreach phase {p1 p1e p2 p2e} {
    foreach port $::env(STA_GATED) {
        set delays {}
        foreach bound {max min} {
            set ends [find_timing_paths -from [get_ports $phase] -to [get_ports $port] -path_delay $bound]
            if {[llength $ends] == 0} {
                break
            }
            set points [get_property [lindex $ends 0] points]
            lappend delays [format %.4f [expr {[get_property [lindex $points end] arrival]
                                               - [get_property [lindex $points 0] arrival]}]]
        }
        if {[llength $delays] == 2} {
            puts "phase $phase $port [join $delays]"
        }
    }
}
# ---------------- loads ----------------
foreach net $::env(STA_LOADS) {
    report_net -digits 6 $net
}
puts "end"
