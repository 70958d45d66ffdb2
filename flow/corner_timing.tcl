# Routed timing at one corner
foreach name {MAARC_LIBERTY MAARC_NETLIST MAARC_SPEF MAARC_SDC MAARC_CORNER} {
    if {![info exists ::env($name)]} { error "corner_timing.tcl: $name is not set" }
}

# Load one corner only
foreach liberty $::env(MAARC_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(MAARC_NETLIST)
link_design maarc_logic

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(MAARC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(MAARC_SPEF)

# Check the constraints and parasitics
puts "check_setup"
check_setup -verbose
puts "end check_setup"
report_parasitic_annotation -report_unannotated

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# Print the worst slacks with the corner's name
# OpenSTA gives an untimed group an infinite slack, which is printed as none so that it can't pass.
puts "corner = $::env(MAARC_CORNER)"
foreach {kind side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e20} { set slack none } else { set slack [format %.4f $slack] }
    puts "${kind}_slack_ns = $slack"
}
exit
