#!/usr/bin/env tclsh
#----------------------------------------------------------------------
# flow.tcl  bist_seq through the kit's stock OpenROAD flow, then OpenSTA
#----------------------------------------------------------------------
# Runs ORFS's Makefile in $FLOW_HOME with flow/config.mk (platform
# ihp-sg13g2, corners slow and fast repaired together, 5 % derate in the
# constraints) into build/flow, emptied first. Then OpenSTA times the
# routed netlist with its extracted parasitics at each corner alone.
# Prints, from the project's root:
#   violations    = detailed-routing violations + antenna nets after routing
#   setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns: worst slacks
# Exits non-zero, printing no figure, when the flow fails or any log,
# netlist, parasitics or figure is missing.

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)] || ![file isdirectory $::env($v)]} {
        fail "\$$v is not set or not a folder"
    }
}

set root    [pwd]
set work    [file join $root build flow]
set config  [file join $root flow config.mk]
set sdc     [file join $root flow constraint.sdc]
set sta_tcl [file join $root flow sta.tcl]
set base    ihp-sg13g2/bist_seq/base
set results [file join $work results $base]
set logs    [file join $work logs $base]
set libdir  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
array set corner_lib {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

file delete -force $work
file mkdir $work

# the stock flow, synthesis to the final report
set makelog [file join $work make.log]
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
                finish >& $makelog} err]} {
    catch {exec tail -20 $makelog} tail
    fail "ORFS failed ($err); last lines of build/flow/make.log:\n$tail"
}

# read a whole file, or fail
proc slurp {path} {
    if {![file readable $path]} {
        fail "missing: [file tail [file dirname $path]]/[file tail $path]"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# a built file that must be there, not empty
proc need {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "missing or empty: [file tail [file dirname $path]]/[file tail $path]"
    }
}

# the last match of a pattern's one number in a text, or fail
proc last_count {text pattern what} {
    set all [regexp -all -inline -line -- $pattern $text]
    if {[llength $all] == 0} {
        fail "no $what in the routing log"
    }
    return [lindex $all end]
}

# routing: the detailed router's last count, and the antenna check after it
set route [slurp [file join $logs 5_2_route.log]]
set drt [last_count $route {Number of violations = ([0-9]+)} "detailed-routing count"]
set drt [lindex [regexp -inline {([0-9]+)} $drt] 1]
set ant [last_count $route {Found ([0-9]+) net violations} "antenna count"]
set ant [lindex [regexp -inline {([0-9]+)} $ant] 1]
need [file join $results 6_final.odb]
need [file join $results 6_final.gds]

# OpenSTA at each corner alone
set netlist [file join $results 6_final.v]
set spef    [file join $results 6_final.spef]
need $netlist
need $spef
foreach c {slow fast} {
    set log [file join $work sta_$c.log]
    set ::env(STA_LIB)     [file join $libdir $corner_lib($c)]
    set ::env(STA_NETLIST) $netlist
    set ::env(STA_SPEF)    $spef
    set ::env(STA_SDC)     $sdc
    if {[catch {exec sta -no_init -exit $sta_tcl >& $log} err]} {
        fail "OpenSTA failed at $c ($err): build/flow/sta_$c.log"
    }
    set text [slurp $log]
    foreach kind {setup hold} {
        if {![regexp -line "^${kind}_ns = (-?\[0-9.\]+)\$" $text -> value]} {
            fail "no $kind slack in build/flow/sta_$c.log"
        }
        set slack($kind,$c) $value
    }
    if {[regexp -line {^(Error|\[ERROR).*$} $text line]} {
        fail "OpenSTA at $c: $line"
    }
}

puts "violations = [expr {$drt + $ant}]"
puts "drt_violations = $drt"
puts "antenna_nets = $ant"
foreach c {slow fast} {
    puts "setup_${c}_ns = $slack(setup,$c)"
    puts "hold_${c}_ns = $slack(hold,$c)"
}
exit 0
