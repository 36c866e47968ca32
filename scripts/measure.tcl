#----------------------------------------------------------------------
# measure.tcl  figures from simulation tables
#----------------------------------------------------------------------
# errors start with "measure::NAME:"; no silent defaults

package require Tcl 8.6
package provide jamsa::measure 1.0

namespace eval measure {
    namespace export read_table tone_amplitude worst_abs rss_uv \
        drift_per_period db

    # one decimal number as a simulator writes it
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eEdD][-+]?[0-9]+)?$}
}

#----------------------------------------------------------------------
# helpers
#----------------------------------------------------------------------
# a finite number, or an error naming the caller and the argument
proc measure::Number {caller what x} {
    if {![string is double -strict $x]} {
        error "measure::$caller: $what is not a number: \"$x\""
    }
    if {$x != $x || abs($x) == Inf} {
        error "measure::$caller: $what is not finite: \"$x\""
    }
    return [expr {double($x)}]
}

proc measure::Numbers {caller what xs} {
    if {[catch {llength $xs}]} {
        error "measure::$caller: $what is not a list"
    }
    set out {}
    set k 0
    foreach x $xs {
        lappend out [Number $caller "$what element $k" $x]
        incr k
    }
    return $out
}

#----------------------------------------------------------------------
# read_table: rows of a whitespace table (ngspice wrdata)
#----------------------------------------------------------------------
# Lines empty or starting with * or # are skipped. Write the table
# without wr_vecnames: a line of names is a non-numeric field.
proc measure::read_table {path ncols} {
    variable number_re
    if {![string is integer -strict $ncols] || $ncols < 1} {
        error "measure::read_table: column count must be a positive integer: \"$ncols\""
    }
    if {![file isfile $path]} {
        error "measure::read_table: no such file: $path"
    }
    set f [open $path r]
    try {
        set text [read $f]
    } finally {
        close $f
    }
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            error "measure::read_table: $path line $lineno has [llength $fields]\
                fields, expected $ncols"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number_re $field]} {
                error "measure::read_table: $path line $lineno: non-numeric\
                    field \"$field\""
            }
            lappend row [expr {double([string map {d e D e} $field])}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "measure::read_table: $path holds no data rows"
    }
    return $rows
}

#----------------------------------------------------------------------
# tone_amplitude: single-bin DFT, peak amplitude
#----------------------------------------------------------------------
# A = (2/N) |sum (v_k - mean) exp(-j 2 pi f t_k)|
# The record must be equally spaced and span an integer number of tone
# periods: N dt f within 0.01 of an integer, at least 1.
proc measure::tone_amplitude {times values freq} {
    set t [Numbers tone_amplitude times $times]
    set v [Numbers tone_amplitude values $values]
    set f [Number tone_amplitude freq $freq]
    set n [llength $t]
    if {$n != [llength $v]} {
        error "measure::tone_amplitude: $n times but [llength $v] values"
    }
    if {$n < 4} {
        error "measure::tone_amplitude: $n samples, need at least 4"
    }
    if {$f <= 0} {
        error "measure::tone_amplitude: frequency must be positive: $freq"
    }
    # equal spacing
    set t0 [lindex $t 0]
    set dt [expr {([lindex $t end] - $t0) / ($n - 1)}]
    if {$dt <= 0} {
        error "measure::tone_amplitude: times must increase"
    }
    set k 0
    foreach tk $t {
        if {abs($tk - $t0 - $k * $dt) > 1e-3 * $dt} {
            error "measure::tone_amplitude: sample $k at $tk is off the\
                equal spacing of $dt"
        }
        incr k
    }
    # coherence
    set periods [expr {$n * $dt * $f}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 0.01} {
        error "measure::tone_amplitude: record spans $periods tone periods,\
            not an integer (N $n, dt $dt, f $f)"
    }
    # mean removed
    set mean 0.0
    foreach vk $v {
        set mean [expr {$mean + $vk}]
    }
    set mean [expr {$mean / $n}]
    # one bin
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    foreach tk $t vk $v {
        set phase [expr {2.0 * $pi * $f * ($tk - $t0)}]
        set re [expr {$re + ($vk - $mean) * cos($phase)}]
        set im [expr {$im - ($vk - $mean) * sin($phase)}]
    }
    return [expr {2.0 / $n * hypot($re, $im)}]
}

#----------------------------------------------------------------------
# worst_abs: the signed value of largest magnitude
#----------------------------------------------------------------------
# On equal magnitudes the first one wins.
proc measure::worst_abs {values} {
    set v [Numbers worst_abs values $values]
    if {[llength $v] == 0} {
        error "measure::worst_abs: no values"
    }
    set worst [lindex $v 0]
    foreach x $v {
        if {abs($x) > abs($worst)} {
            set worst $x
        }
    }
    return $worst
}

#----------------------------------------------------------------------
# rss_uv: root sum of squares of a name -> uV budget
#----------------------------------------------------------------------
proc measure::rss_uv {budget} {
    if {[catch {dict size $budget} size]} {
        error "measure::rss_uv: not a dict of name -> uV: \"$budget\""
    }
    if {$size == 0} {
        error "measure::rss_uv: empty budget"
    }
    set sum 0.0
    dict for {name uv} $budget {
        set x [Number rss_uv "entry $name" $uv]
        if {$x < 0} {
            error "measure::rss_uv: entry $name is negative: $uv"
        }
        set sum [expr {$sum + $x * $x}]
    }
    return [expr {sqrt($sum)}]
}

#----------------------------------------------------------------------
# drift_per_period: least-squares slope times the period
#----------------------------------------------------------------------
proc measure::drift_per_period {times values period} {
    set t [Numbers drift_per_period times $times]
    set v [Numbers drift_per_period values $values]
    set p [Number drift_per_period period $period]
    set n [llength $t]
    if {$n != [llength $v]} {
        error "measure::drift_per_period: $n times but [llength $v] values"
    }
    if {$n < 3} {
        error "measure::drift_per_period: $n points, need at least 3"
    }
    if {$p <= 0} {
        error "measure::drift_per_period: period must be positive: $period"
    }
    set tm 0.0
    set vm 0.0
    foreach tk $t vk $v {
        set tm [expr {$tm + $tk}]
        set vm [expr {$vm + $vk}]
    }
    set tm [expr {$tm / $n}]
    set vm [expr {$vm / $n}]
    set stt 0.0
    set stv 0.0
    foreach tk $t vk $v {
        set stt [expr {$stt + ($tk - $tm) ** 2}]
        set stv [expr {$stv + ($tk - $tm) * ($vk - $vm)}]
    }
    if {$stt == 0} {
        error "measure::drift_per_period: times span zero"
    }
    return [expr {$stv / $stt * $p}]
}

#----------------------------------------------------------------------
# db: 20 log10 of an amplitude ratio
#----------------------------------------------------------------------
proc measure::db {ratio} {
    set r [Number db ratio $ratio]
    if {$r <= 0} {
        error "measure::db: ratio must be positive: $ratio"
    }
    return [expr {20.0 * log10($r)}]
}
