#----------------------------------------------------------------------
# psr.test  known answers for scripts/psr.tcl
#----------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::test

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set script [file join $here .. scripts psr.tcl]
source $script

# |a - b| within rel of |b|
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# the post script as signoff runs it: exit status and output
proc run_script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
# psr_known.txt: output alias 60 uV at 100 kHz, vod 0.39 V over vid
# 0.2 V (gain 1.95), supply ripple 9.9 mV. Input-referred alias
# 60/1.95 = 30.769 uV; 20 log10(9.9 mV / 30.769 uV) = 50.150 dB.
# Without the gain: 44.35 dB; nominal gain 2: 50.37 dB; a fixed 10 mV:
# 50.24 dB.
test psr-1.0 {known answer: 50.150 dB} -body {
    set figures [psr::figures [file join $cases psr_known.txt]]
    expr {abs([dict get $figures psr_db] - 50.150) < 0.01}
} -result 1

test psr-1.1 {alias referred to the input by the measured gain} -body {
    set figures [psr::figures [file join $cases psr_known.txt]]
    list [near [dict get $figures gain] 1.95 1e-6] \
        [near [dict get $figures alias_uv] 30.769 1e-3]
} -result {1 1}

test psr-1.2 {ripple taken from the supply column} -body {
    set figures [psr::figures [file join $cases psr_known.txt]]
    near [dict get $figures ripple_mv] 9.9 1e-3
} -result 1

#----------------------------------------------------------------------
# bad tables
#----------------------------------------------------------------------
test psr-2.0 {outputs swapped: negative gain refused} -body {
    psr::figures [file join $cases psr_inverted.txt]
} -returnCodes error -match glob -result {psr::figures: *gain -1.95* is not positive}

test psr-2.1 {missing table} -body {
    psr::figures [file join $cases no_such_psr_samples.txt]
} -returnCodes error -match glob -result {psr::figures: measure::read_table: no such file:*}

test psr-2.2 {garbled table: nan in the output column} -body {
    psr::figures [file join $cases psr_garbled.txt]
} -returnCodes error -match glob -result {psr::figures: *line 9: non-numeric field "nan"}

test psr-2.3 {run cut short: 13 reads are no whole alias period} -body {
    psr::figures [file join $cases psr_short.txt]
} -returnCodes error -match glob -result {psr::figures: supply: *not an integer*}

test psr-2.4 {table of the wrong shape} -body {
    psr::figures [file join $cases tone_30uv.txt]
} -returnCodes error -match glob -result {psr::figures: *has 2 fields, expected 4}

#----------------------------------------------------------------------
# the post script
#----------------------------------------------------------------------
test psr-3.0 {script prints the figures} -body {
    lassign [run_script [file join $cases psr_known.txt]] status output
    list $status [regexp -line {^psr_db = 50\.15\d*$} $output] \
        [regexp -line {^alias_uv = 30\.76\d*$} $output]
} -result {0 1 1}

test psr-3.1 {script on a missing table: non-zero exit, no figure} -body {
    lassign [run_script [file join $cases no_such_psr_samples.txt]] status output
    list [expr {$status != 0}] [regexp {psr_db|alias_uv} $output]
} -result {1 0}

test psr-3.2 {script on a garbled table: non-zero exit, no figure} -body {
    lassign [run_script [file join $cases psr_garbled.txt]] status output
    list [expr {$status != 0}] [regexp {psr_db|alias_uv} $output]
} -result {1 0}

test psr-3.3 {run folder without its table: non-zero exit, no figure} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
} -body {
    lassign [run_script] status output
    list [expr {$status != 0}] [regexp {psr_db|alias_uv} $output]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {1 0}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
