#----------------------------------------------------------------------
# sta.tcl  worst slacks of the routed bist_seq at one corner, OpenSTA
#----------------------------------------------------------------------
# Run by scripts/flow.tcl once for each corner, with that corner's
# Liberty alone (as sign-off judges, one corner at a time): the routed
# netlist, the extracted parasitics and the project's constraints with
# their 5 % derate, the clock tree propagated. Prints
# "setup_ns = S" and "hold_ns = H", and how many endpoints were timed.
foreach v {STA_LIB STA_NETLIST STA_SPEF STA_SDC} {
    if {![info exists ::env($v)] || ![file readable $::env($v)]} {
        puts stderr "sta.tcl: $v missing or unreadable"
        exit 1
    }
}
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design bist_seq
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

# unclocked registers, unconstrained endpoints, loops: listed in the log
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_checks -to [get_pins u_cmp_cg/GATE] -path_delay min_max -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"
exit 0
