#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# run.tcl  the sequencer's Icarus benches: logic or reset
#----------------------------------------------------------------------
#   tclsh tests/logic/run.tcl logic   tb_logic around the stage model:
#                                     failures = N
#   tclsh tests/logic/run.tcl reset   tb_reset from reset: unknowns = N
# From the project's root; works in $SIGNOFF_DIR when set, else in
# build/logic. The logic bench compiles the stage model, model/jamsa.sv.
# Exits non-zero, with no figure, when a compile or
# a run fails or a figure is missing, and for reset when an output is
# not at its reset value while the reset is low.

proc fail {msg} {
    puts stderr "run.tcl: $msg"
    exit 1
}

if {$argc != 1 || [lindex $argv 0] ni {logic reset}} {
    fail "usage: tclsh tests/logic/run.tcl logic|reset"
}
set bench [lindex $argv 0]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join build logic]
}
file mkdir $dir

set sources {rtl/bist_seq.sv rtl/sim/sg13g2_lgcp_1.sv}
if {$bench eq "logic"} {
    lappend sources model/jamsa.sv tests/logic/tb_logic.sv
    set top tb_logic
    set figures {failures}
} else {
    lappend sources tests/logic/tb_reset.sv
    set top tb_reset
    set figures {unknowns wrong_values}
}
foreach f $sources {
    if {![file readable $f]} {
        fail "missing $f"
    }
}

set vvp [file join $dir $top.vvp]
set log [file join $dir $top.log]
if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$sources 2>@1} msg]} {
    fail "iverilog: $msg"
}
if {[catch {exec vvp -n $vvp > $log 2>@1} msg]} {
    fail "vvp: $msg (log in $log)"
}

set f [open $log]
set text [read $f]
close $f
if {![regexp {\$finish called} $text]} {
    fail "the bench did not reach its end (log in $log)"
}

# the bench's own lines: runs, failures found, figures
set value [dict create]
foreach line [split $text \n] {
    if {[regexp {^([a-z_]+) = (-?[0-9]+)$} $line -> name v]} {
        dict set value $name $v
    }
    if {[regexp {^(run |FAIL )} $line]} {
        puts $line
    }
}
foreach name $figures {
    if {![dict exists $value $name]} {
        fail "no $name in $log"
    }
}
if {$bench eq "reset" && [dict get $value wrong_values] != 0} {
    fail "[dict get $value wrong_values] samples with an output off its reset value"
}
dict for {name v} $value {
    puts "$name = $v"
}
exit 0
