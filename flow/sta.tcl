# ----------------------------------------------------------------
# sta.tcl : sign-off timing of the routed pincyc_seq, one corner
# ----------------------------------------------------------------
# Every switch control ends at a register clock pin in the wrapper (STA_TOP), standing for the
# analog switch it drives. OpenSTA infers a clock-gating check only at a gate whose output
# clocks a register, so without these sinks the phase-select gates would go unchecked.
foreach name {STA_LEF STA_LIBERTY STA_NETLIST STA_WRAPPER STA_TOP STA_SPEF STA_SDC} {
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
read_verilog $::env(STA_WRAPPER)
link_design -hier $::env(STA_TOP)
read_spef -path core $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ---------------- figures ----------------
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -path_group {{gated clock}} -path_delay min_max -group_path_count 1000 -endpoint_path_count 1 -format end
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "end"
