#----------------------------------------------------------------------
# psr_make.tcl  writes the synthetic psr tables with known answers
#----------------------------------------------------------------------
# tclsh tests/cases/psr_make.tcl: 20 reads 2 us apart from 11.965 us,
# vdd = 1.2 + A cos(2 pi f t), vod = 0.39 + a cos(2 pi f t + 1),
# vid = 0.2. Sampled at 500 kS/s the tones are their aliases.

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

proc table {name comment f_hz ripple_v out_v} {
    global here pi
    set fh [open [file join $here $name] w]
    puts $fh "* $comment"
    for {set k 0} {$k < 20} {incr k} {
        set t [expr {11.965e-6 + 2e-6 * $k}]
        set vdd [expr {1.2 + $ripple_v * cos(2 * $pi * $f_hz * $t)}]
        set vod [expr {0.39 + $out_v * cos(2 * $pi * $f_hz * $t + 1.0)}]
        puts $fh [format " %.10e  %.10e  %.10e  %.10e" $t $vod 0.2 $vdd]
    }
    close $fh
}

proc ripple {name comment line} {
    global here
    set fh [open [file join $here $name] w]
    puts $fh "* $comment"
    puts $fh $line
    close $fh
}

table psr_150k.txt \
    "1.15 MHz ripple 9.9 mV at the supply, 45 uV output alias at 150 kHz, gain 1.95" \
    1.15e6 9.9e-3 45e-6
table psr_two_tones.txt \
    "9.9 mV at 1.1 MHz and 3 mV at 1.15 MHz on the supply, 60 uV output alias at 100 kHz" \
    1.1e6 9.9e-3 60e-6
# second tone on the supply column only
set fh [open [file join $here psr_two_tones.txt] r]
set lines [split [string trimright [read $fh]] \n]
close $fh
set fh [open [file join $here psr_two_tones.txt] w]
puts $fh [lindex $lines 0]
foreach line [lrange $lines 1 end] {
    lassign $line t vod vid vdd
    set vdd [expr {$vdd + 3e-3 * cos(2 * $pi * 1.15e6 * $t)}]
    puts $fh [format " %.10e  %.10e  %.10e  %.10e" $t $vod $vid $vdd]
}
close $fh

ripple psr_ripple_1100k.txt "applied: 1.1 MHz, 10 mV peak" "1.1E+06 0.01"
ripple psr_ripple_1150k.txt "applied: 1.15 MHz, 10 mV peak" "1.15E+06 0.01"
ripple psr_ripple_1200k.txt "applied: 1.2 MHz (alias 200 kHz), 10 mV peak" "1.2E+06 0.01"
ripple psr_ripple_20mv.txt "applied: 1.1 MHz, 20 mV peak" "1.1E+06 0.02"
ripple psr_ripple_5mv.txt "applied: 1.1 MHz, 5 mV peak" "1.1E+06 0.005"
ripple psr_ripple_neg.txt "applied amplitude with a minus sign" "1.1E+06 -0.01"
ripple psr_ripple_1000k.txt "applied: 1 MHz, a multiple of the sampling rate" "1E+06 0.01"
ripple psr_ripple_garbled.txt "frequency field garbled" "nan 0.01"
ripple psr_ripple_two_rows.txt "two rows" "1.1E+06 0.01\n1.15E+06 0.01"
