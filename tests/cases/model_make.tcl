#----------------------------------------------------------------------
# model_make.tcl  writes the synthetic waveforms of tests/model.test
#----------------------------------------------------------------------
# tclsh tests/cases/model_make.tcl (from anywhere) rewrites, beside it:
#   model_step_rise.txt  0 -> +0.8 V: slew 8 V/us, then tau 40 ns, a
#                        -50 mV kick in the first 3 ns; 0.5 ns steps
#                        to 965 ns (times in s)
#   model_step_fall.txt  the same to -0.8 V, the kick +50 mV
#   model_step_slow.txt  +0.8 V at 8 V/us with tau 400 ns: not settled
#                        at 965 ns
#   model_sine_hd3.txt   256 samples, 31 cycles of 0.8 V, a third
#                        harmonic 80 dB below, 5 mV of DC
# Knee of the slew: the error at which the slope of the exponential,
# |e|/tau, equals the slew rate: |e| = SR tau = 0.32 V.

set here [file dirname [file normalize [info script]]]

proc step_value {t step sr tau kick} {
    set dir [expr {$step > 0 ? 1.0 : -1.0}]
    set knee [expr {$sr * $tau}]
    set tslew [expr {(abs($step) - $knee) / $sr}]
    if {$t < $tslew} {
        set v [expr {$dir * $sr * $t}]
    } else {
        set v [expr {$step - $dir * $knee * exp(-($t - $tslew) / $tau)}]
    }
    # bottom-plate kick: a triangle against the step, gone by 3 ns
    if {$t < 3e-9} {
        set v [expr {$v - $dir * $kick * (1.0 - abs($t - 1.5e-9) / 1.5e-9)}]
    }
    return $v
}

proc write_step {name step sr tau kick} {
    set f [open [file join $::here $name] w]
    puts $f "# [file tail [info script]]: step $step V, slew $sr V/s, tau $tau s"
    for {set k 0} {$k <= 1930} {incr k} {
        set t [expr {0.5e-9 * $k}]
        puts $f [format "%.6e %.12e" $t [step_value $t $step $sr $tau $kick]]
    }
    close $f
}

write_step model_step_rise.txt  0.8 8e6 40e-9 0.05
write_step model_step_fall.txt -0.8 8e6 40e-9 0.05
write_step model_step_slow.txt  0.8 8e6 400e-9 0.0

set f [open [file join $here model_sine_hd3.txt] w]
puts $f "# [file tail [info script]]: 31 cycles in 256, 0.8 V, HD3 -80 dB, 5 mV DC"
set pi [expr {acos(-1.0)}]
for {set k 0} {$k < 256} {incr k} {
    set x [expr {2.0 * $pi * 31 * $k / 256}]
    puts $f [format "%d %.12e" $k [expr {0.005 + 0.8 * sin($x) + 0.8e-4 * sin(3.0 * $x)}]]
}
close $f
