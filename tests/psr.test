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
# 0.2 V (gain 1.95), supply ripple 9.9 mV, applied 1.1 MHz 10 mV.
# Input-referred alias 60/1.95 = 30.769 uV; 20 log10(9.9 mV / 30.769 uV)
# = 50.150 dB. Without the gain: 44.35 dB; nominal gain 2: 50.37 dB; the
# applied 10 mV in place of the measured: 50.24 dB.
proc known {table ripple} {
    psr::figures [file join $::cases $table] [file join $::cases $ripple]
}

test psr-1.0 {known answer: 50.150 dB} -body {
    set figures [known psr_known.txt psr_ripple_1100k.txt]
    expr {abs([dict get $figures psr_db] - 50.150) < 0.01}
} -result 1

test psr-1.1 {alias referred to the input by the measured gain} -body {
    set figures [known psr_known.txt psr_ripple_1100k.txt]
    list [near [dict get $figures gain] 1.95 1e-6] \
        [near [dict get $figures alias_uv] 30.769 1e-3]
} -result {1 1}

test psr-1.2 {ripple taken from the supply column} -body {
    set figures [known psr_known.txt psr_ripple_1100k.txt]
    near [dict get $figures ripple_mv] 9.9 1e-3
} -result 1

# psr_150k.txt: 1.15 MHz applied, alias 150 kHz; 45 uV output alias,
# gain 1.95: 23.077 uV input-referred; 20 log10(9.9 mV / 23.077 uV)
# = 52.649 dB. Read at a typed 100 kHz the output tone is zero.
test psr-1.3 {alias frequency from the ripple file: 150 kHz, 52.649 dB} -body {
    set figures [known psr_150k.txt psr_ripple_1150k.txt]
    list [near [dict get $figures alias_hz] 150e3 1e-9] \
        [expr {abs([dict get $figures psr_db] - 52.649) < 0.01}] \
        [near [dict get $figures alias_uv] 23.077 1e-3]
} -result {1 1 1}

test psr-1.4 {alias of 1.1 MHz at 500 kS/s is 100 kHz} -body {
    dict get [known psr_known.txt psr_ripple_1100k.txt] alias_hz
} -result 100000.0

test psr-1.5 {alias folds from above and below the sampling harmonic} -body {
    list [psr::alias 1.1e6 500e3] [psr::alias 0.9e6 500e3] [psr::alias 1.2e6 500e3]
} -result {100000.0 100000.0 200000.0}

#----------------------------------------------------------------------
# applied ripple against the supply pin
#----------------------------------------------------------------------
test psr-4.0 {supply ripple at 150 kHz, file says 1.1 MHz: refused} -body {
    known psr_150k.txt psr_ripple_1100k.txt
} -returnCodes error -match glob \
    -result {psr::figures: *supply ripple * mV at the 100000 Hz alias, applied 10 mV at 1.1e+06 Hz}

test psr-4.1 {supply ripple at 100 kHz, file says 1.15 MHz: refused} -body {
    known psr_known.txt psr_ripple_1150k.txt
} -returnCodes error -match glob \
    -result {psr::figures: *supply ripple * mV at the 150000 Hz alias, applied 10 mV at 1.15e+06 Hz}

test psr-4.2 {file says 1.2 MHz (200 kHz alias): refused} -body {
    known psr_known.txt psr_ripple_1200k.txt
} -returnCodes error -match glob -result {psr::figures: *at the 200000 Hz alias, applied*}

test psr-4.3 {applied 20 mV, 9.9 mV on the supply: refused} -body {
    known psr_known.txt psr_ripple_20mv.txt
} -returnCodes error -match glob -result {psr::figures: *supply ripple 9.9 mV *applied 20 mV*}

test psr-4.4 {applied 5 mV, 9.9 mV on the supply: refused} -body {
    known psr_known.txt psr_ripple_5mv.txt
} -returnCodes error -match glob -result {psr::figures: *supply ripple 9.9 mV *applied 5 mV*}

test psr-4.5 {a second tone on the supply: refused} -body {
    known psr_two_tones.txt psr_ripple_1100k.txt
} -returnCodes error -match glob -result {psr::figures: *of the supply's ripple power lies off the 100000 Hz alias}

test psr-4.6 {negative applied amplitude: refused} -body {
    known psr_known.txt psr_ripple_neg.txt
} -returnCodes error -match glob -result {psr::ripple: *must be positive}

test psr-4.7 {ripple at a multiple of the sampling rate: refused} -body {
    known psr_known.txt psr_ripple_1000k.txt
} -returnCodes error -match glob -result {psr::figures: psr::alias: *the alias is DC}

test psr-4.8 {ripple file garbled: refused} -body {
    known psr_known.txt psr_ripple_garbled.txt
} -returnCodes error -match glob -result {psr::ripple: *non-numeric field "nan"}

test psr-4.9 {ripple file of two rows: refused} -body {
    known psr_known.txt psr_ripple_two_rows.txt
} -returnCodes error -match glob -result {psr::ripple: *holds 2 rows, expected one}

test psr-4.10 {ripple file missing: refused} -body {
    known psr_known.txt no_such_psr_ripple.txt
} -returnCodes error -match glob -result {psr::ripple: measure::read_table: no such file:*}

#----------------------------------------------------------------------
# bad tables
#----------------------------------------------------------------------
test psr-2.0 {outputs swapped: negative gain refused} -body {
    known psr_inverted.txt psr_ripple_1100k.txt
} -returnCodes error -match glob -result {psr::figures: *gain -1.95* is not positive}

test psr-2.1 {missing table} -body {
    known no_such_psr_samples.txt psr_ripple_1100k.txt
} -returnCodes error -match glob -result {psr::figures: measure::read_table: no such file:*}

test psr-2.2 {garbled table: nan in the output column} -body {
    known psr_garbled.txt psr_ripple_1100k.txt
} -returnCodes error -match glob -result {psr::figures: *line 9: non-numeric field "nan"}

test psr-2.3 {run cut short: 13 reads are no whole alias period} -body {
    known psr_short.txt psr_ripple_1100k.txt
} -returnCodes error -match glob -result {psr::figures: supply: *not an integer*}

test psr-2.4 {table of the wrong shape} -body {
    known tone_30uv.txt psr_ripple_1100k.txt
} -returnCodes error -match glob -result {psr::figures: *has 2 fields, expected 4}

#----------------------------------------------------------------------
# the post script
#----------------------------------------------------------------------
test psr-3.0 {script prints the figures} -body {
    lassign [run_script [file join $cases psr_known.txt] \
        [file join $cases psr_ripple_1100k.txt]] status output
    list $status [regexp -line {^psr_db = 50\.15\d*$} $output] \
        [regexp -line {^alias_uv = 30\.76\d*$} $output] \
        [regexp -line {^alias_hz = 100000$} $output]
} -result {0 1 1 1}

test psr-3.1 {script on a missing table: non-zero exit, no figure} -body {
    lassign [run_script [file join $cases no_such_psr_samples.txt] \
        [file join $cases psr_ripple_1100k.txt]] status output
    list [expr {$status != 0}] [regexp {psr_db|alias_uv} $output]
} -result {1 0}

test psr-3.2 {script on a garbled table: non-zero exit, no figure} -body {
    lassign [run_script [file join $cases psr_garbled.txt] \
        [file join $cases psr_ripple_1100k.txt]] status output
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

test psr-3.4 {script on a wrong ripple: non-zero exit, no figure} -body {
    lassign [run_script [file join $cases psr_150k.txt] \
        [file join $cases psr_ripple_1100k.txt]] status output
    list [expr {$status != 0}] [regexp {psr_db|alias_uv} $output]
} -result {1 0}

test psr-3.5 {script given the table alone: non-zero exit, no figure} -body {
    lassign [run_script [file join $cases psr_known.txt]] status output
    list [expr {$status != 0}] [regexp {psr_db|alias_uv} $output]
} -result {1 0}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
