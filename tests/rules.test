#----------------------------------------------------------------------
# rules.test  own LU.b and wide-metal space measures on drawn cases
#----------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::test

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set measure [file join $root layout rules measure.py]
set drawn   [file join [::tcltest::temporaryDirectory] rules_cases_[pid]]

if {![info exists ::env(PYTHON_EXE)]} {
    puts "rules.test: PYTHON_EXE is not set"
    exit 1
}
set python $::env(PYTHON_EXE)
exec $python [file join $here cases rules_cases.py] $drawn

# exit status and output of the measure
proc run_measure {args} {
    set status 0
    if {[catch {exec $::python $::measure {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

# status and the two violation counts of one case
proc counts {name} {
    lassign [run_measure [file join $::drawn $name.gds] case] status output
    set lub  [regexp -inline -line {^lub_violations = (\d+)$} $output]
    set wide [regexp -inline -line {^wide_space_violations = (\d+)$} $output]
    list $status [lindex $lub 1] [lindex $wide 1]
}

#----------------------------------------------------------------------
# LU.b
#----------------------------------------------------------------------
test rules-1.0 {N+ 17 um from a tie is clean} -body {
    counts lub_near
} -result {0 0 0}

test rules-1.1 {N+ reaching 22 um from a tie is caught} -body {
    counts lub_far
} -result {1 1 0}

test rules-1.2 {diagonal distance is Euclidean: 19.8 um clean} -body {
    counts lub_diag_in
} -result {0 0 0}

test rules-1.3 {diagonal distance is Euclidean: 20.5 um caught} -body {
    counts lub_diag_out
} -result {1 1 0}

test rules-1.4 {N+ inside a well is no latch-up area} -body {
    counts lub_in_well
} -result {0 0 0}

test rules-1.5 {N+ with no tie at all is caught} -body {
    counts lub_no_tie
} -result {1 1 0}

#----------------------------------------------------------------------
# wide-metal space
#----------------------------------------------------------------------
test rules-2.0 {Metal1 0.20 um beside a 0.5 um line is caught} -body {
    counts m1_wide_close
} -result {1 0 1}

test rules-2.1 {Metal1 0.23 um beside a 0.5 um line is clean} -body {
    counts m1_wide_spaced
} -result {0 0 0}

test rules-2.2 {narrow Metal1 lines keep the plain space} -body {
    counts m1_narrow_close
} -result {0 0 0}

test rules-2.3 {a run of 0.8 um is under the rule} -body {
    counts m1_wide_short_run
} -result {0 0 0}

test rules-2.4 {Metal2 0.5 um beside 12 um lines is caught} -body {
    counts m2_huge_close
} -result {1 0 1}

test rules-2.5 {Metal2 0.65 um beside 12 um lines is clean} -body {
    counts m2_huge_spaced
} -result {0 0 0}

#----------------------------------------------------------------------
# inputs that must fail
#----------------------------------------------------------------------
test rules-3.0 {a missing layout fails} -body {
    lindex [run_measure [file join $drawn none.gds] case] 0
} -result 2

test rules-3.1 {a missing cell fails} -body {
    lindex [run_measure [file join $drawn lub_near.gds] other] 0
} -result 2

test rules-3.2 {a garbled layout fails} -body {
    set bad [file join $drawn garbled.gds]
    set out [open $bad w]
    puts $out "not a layout"
    close $out
    lindex [run_measure $bad case] 0
} -result 2

test rules-3.3 {no arguments fail} -body {
    lindex [run_measure] 0
} -result 2

file delete -force $drawn
::tcltest::cleanupTests
