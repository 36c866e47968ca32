#----------------------------------------------------------------------
# model.test  known answers for scripts/model.tcl and model/jamsa.sv
#----------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::test

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
source [file join $here .. scripts model.tcl]

# |a - b| within rel of |b|
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

proc case_rows {name} {
    measure::read_table [file join $::cases $name] 2
}

proc case_text {name} {
    set f [open [file join $::cases $name] r]
    set text [read $f]
    close $f
    return $text
}

#----------------------------------------------------------------------
# step_figures: slew and settling of a known step
#----------------------------------------------------------------------
# model_step_rise.txt (model_make.tcl): 0 to +0.8 V, slew 8 V/us to the
# knee at 0.32 V of error, then tau 40 ns; a 50 mV kick against the step
# in the first 3 ns, whose slope (33 V/us) must not count as slew.
test model-1.0 {rising step: slew 8 V/us, tau 40 ns} -body {
    set f [model::step_figures [case_rows model_step_rise.txt]]
    list [near [dict get $f sr_v_per_us] 8.0 0.005] \
        [near [dict get $f tau_ns] 40.0 0.01] \
        [near [dict get $f step] 0.8 1e-6]
} -result {1 1 1}

# the same step falling: the same positive slew and tau, a negative step
test model-1.1 {falling step: the same slew and tau, negative step} -body {
    set f [model::step_figures [case_rows model_step_fall.txt]]
    list [near [dict get $f sr_v_per_us] 8.0 0.005] \
        [near [dict get $f tau_ns] 40.0 0.01] \
        [near [dict get $f step] -0.8 1e-6]
} -result {1 1 1}

# a first-order approach never passes the final value
test model-1.2 {no overshoot on a first-order tail} -body {
    set f [model::step_figures [case_rows model_step_rise.txt]]
    expr {[dict get $f overshoot_pct] < 1e-6}
} -result 1

# the rising record read upside down is a falling step of the same figures
test model-1.3 {sign flipped by hand: same magnitudes} -body {
    set rows {}
    foreach row [case_rows model_step_rise.txt] {
        lappend rows [list [lindex $row 0] [expr {-[lindex $row 1]}]]
    }
    set f [model::step_figures $rows]
    list [near [dict get $f sr_v_per_us] 8.0 0.005] [near [dict get $f tau_ns] 40.0 0.01]
} -result {1 1}

test model-1.4 {not settled at the read: fails} -body {
    model::step_figures [case_rows model_step_slow.txt]
} -returnCodes error -match glob -result {model::step_figures: the error leaves*the output has not settled}

test model-1.5 {garbled record: fails} -body {
    model::step_figures [case_rows model_step_garbled.txt]
} -returnCodes error -match glob -result {measure::read_table:*non-numeric field "0.19x7"}

test model-1.6 {missing record: fails} -body {
    model::step_figures [case_rows model_step_none.txt]
} -returnCodes error -match glob -result {measure::read_table: no such file*}

test model-1.7 {flat record: no step} -body {
    model::step_figures {{0 0.1} {1e-9 0.1} {2e-9 0.1}}
} -returnCodes error -match glob -result {model::step_figures: the step is *no step}

test model-1.8 {times that do not increase: fail} -body {
    model::step_figures {{0 0} {2e-9 0.5} {1e-9 0.8}}
} -returnCodes error -match glob -result {model::step_figures: times do not increase*}

#----------------------------------------------------------------------
# sfdr
#----------------------------------------------------------------------
# model_sine_hd3.txt: 31 cycles in 256 samples, 0.8 V, third harmonic
# at 1e-4 of it (80 dB), 5 mV DC that must not count as a spur
proc sine_values {} {
    set v {}
    foreach row [measure::read_table [file join $::cases model_sine_hd3.txt] 2] {
        lappend v [lindex $row 1]
    }
    return $v
}

test model-2.0 {SFDR of a known third harmonic: 80 dB} -body {
    expr {abs([model::sfdr [sine_values] 31] - 80.0) < 0.01}
} -result 1

test model-2.1 {the wrong bin as the tone: fails} -body {
    model::sfdr [sine_values] 93
} -returnCodes error -match glob -result {model::sfdr: bin 93 is not the largest*}

test model-2.2 {a garbled sample: fails} -body {
    model::sfdr [lreplace [sine_values] 7 7 0.1x] 31
} -returnCodes error -match glob -result {measure::sfdr:*not a number*}

#----------------------------------------------------------------------
# log_values: figures echoed by ngspice
#----------------------------------------------------------------------
set names {vod_zero_v vod_pos_v vod_neg_v vcm_v}

test model-3.0 {values of a clean log} -body {
    set v [model::log_values [file join $cases model_log_ok.log] $names]
    list [near [dict get $v vod_pos_v] 0.79957 1e-9] [near [dict get $v vod_neg_v] -0.798236 1e-9]
} -result {1 1}

test model-3.1 {a failed measure: fails} -body {
    model::log_values [file join $cases model_log_failed.log] $names
} -returnCodes error -match glob -result {model::log_values:*Error: measure*}

test model-3.2 {a missing figure: fails} -body {
    model::log_values [file join $cases model_log_missing.log] $names
} -returnCodes error -match glob -result {model::log_values:*no value of vod_neg_v}

test model-3.3 {nan: fails} -body {
    model::log_values [file join $cases model_log_nan.log] $names
} -returnCodes error -match glob -result {model::log_values:*vod_neg_v is not a finite number*}

test model-3.4 {missing log: fails} -body {
    model::log_values [file join $cases model_log_none.log] $names
} -returnCodes error -match glob -result {model::log_values: no such log*}

#----------------------------------------------------------------------
# scnet_caps: capacitor classes of the network cell
#----------------------------------------------------------------------
test model-4.0 {Cs two units either way round, Cf, Ct on a continued line} -body {
    set c [model::scnet_caps [case_text model_scnet.spice]]
    list [dict get $c cs] [dict get $c cf] [dict get $c ct]
} -result {{{18.2u 18.2u} {18.2u 18.2u}} {{18.2u 18.2u}} {{12.87u 12.87u}}}

test model-4.1 {no Ct: fails} -body {
    model::scnet_caps [case_text model_scnet_noct.spice]
} -returnCodes error -match glob -result {model::scnet_caps: no ct capacitor*}

test model-4.2 {no scnet at all: fails} -body {
    model::scnet_caps ".subckt other a b\n.ends other\n"
} -returnCodes error -match glob -result {model::scnet_caps: no cs capacitor*}

#----------------------------------------------------------------------
# fill: deck templates
#----------------------------------------------------------------------
test model-6.0 {fill: every field} -body {
    model::fill "a @ROOT@ b @HEADER@" {ROOT /r HEADER h.spice}
} -result {a /r b h.spice}

test model-6.1 {fill: a field left unfilled fails} -body {
    model::fill "a @ROOT@ b @PROBES@" {ROOT /r}
} -returnCodes error -result {model::fill: field @PROBES@ left unfilled}

#----------------------------------------------------------------------
# the model in Icarus against its own equations
#----------------------------------------------------------------------
# A0 = 1000, Cs 1, Cf 0.5, Ct 0.25, Cp 0.25 pF: beta = 0.25, A beta =
# 250; 0.4 V in gives 0.8 x 250/251 V out, plus VOS 1 mV. Self-test:
# 2 (0.25/0.5) 0.5 V x 250/251 + 1 mV.
set params {A0 1000.0 SR_V_PER_US 8.0 TAU_NS 40.0 VOS 0.001 VCM 0.6
    CS_PF 1.0 CF_PF 0.5 CT_PF 0.25 CP_PF 0.25 VSTEP 0.4 VTEST 0.5}
set dir [file join [tcltest::temporaryDirectory] model_test_run]
file mkdir $dir

test model-5.0 {model: settled output of both steps and the offset} -body {
    set out [model::icarus $dir [dict merge $params {MODE 0}]]
    list [near [model::model_read $out read 6] [expr {0.8 * 250.0 / 251.0 + 0.001}] 1e-9] \
        [near [model::model_read $out read 7] [expr {-0.8 * 250.0 / 251.0 + 0.001}] 1e-9] \
        [near [model::model_read $out read 5] 0.001 1e-9]
} -result {1 1 1}

test model-5.1 {model: its waveform gives back its slew and tau} -body {
    set out [model::icarus $dir [dict merge $params {MODE 0 HOLD_NS 3000.0}]]
    set wave {}
    foreach row [model::model_lines $out wave] {
        lappend wave [list [expr {1e-9 * [lindex $row 0]}] [lindex $row 1]]
    }
    set f [model::step_figures $wave]
    list [near [dict get $f sr_v_per_us] 8.0 0.005] [near [dict get $f tau_ns] 40.0 0.01]
} -result {1 1}

test model-5.2 {model: self-test output 2 (Ct/Cf) VTEST} -body {
    set out [model::icarus $dir [dict merge $params {MODE 2}]]
    near [model::model_read $out read 3] [expr {0.5 * 250.0 / 251.0 + 0.001}] 1e-9
} -result 1

# 965 ns into the hold phase, the output is 0.32 exp(-(965 - 60)/40) V
# (1e-10 V) short of its final value
test model-5.4 {model: long hold, the read 965 ns in and at the end} -body {
    set out [model::icarus $dir [dict merge $params {MODE 0 HOLD_NS 3000.0}]]
    set final [expr {0.8 * 250.0 / 251.0 + 0.001}]
    list [near [model::model_read $out read 6] $final 1e-12] \
        [near [model::model_read $out mid 6] $final 1e-9] \
        [expr {[model::model_read $out mid 6] < [model::model_read $out read 6]}]
} -result {1 1 1}

test model-5.3 {model: output held at vcm with no input} -body {
    set out [model::icarus $dir [dict merge $params {MODE 0 VOS 0.0}]]
    expr {[model::model_read $out read 2] == 0.0}
} -result 1

file delete -force $dir
tcltest::cleanupTests
