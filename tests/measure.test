#----------------------------------------------------------------------
# measure.test  known answers for scripts/measure.tcl
#----------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::test

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]

# |a - b| within rel of |b|
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# tone samples: amplitude, frequency, phase, offset, count, spacing
proc tone {amp freq phase offset n dt} {
    set t {}
    set v {}
    set twopi [expr {2.0 * acos(-1.0)}]
    for {set k 0} {$k < $n} {incr k} {
        lappend t [expr {$k * $dt}]
        lappend v [expr {$offset + $amp * sin($twopi * $freq * $k * $dt + $phase)}]
    }
    list $t $v
}

#----------------------------------------------------------------------
# read_table
#----------------------------------------------------------------------
test read_table-1.0 {wrdata table: comments, blank line, four columns} -body {
    set rows [measure::read_table [file join $cases table_ok.txt] 4]
    lassign [lindex $rows 1] t1 v1 t2 v2
    list [llength $rows] [llength [lindex $rows 1]] \
        [expr {$t1 == 1e-9 && $v1 == 0.61 && $t2 == 1e-9 && $v2 == 0.59}] \
        [lindex $rows 2 3]
} -result {4 4 1 -0.58}

test read_table-1.1 {every field is a double} -body {
    set rows [measure::read_table [file join $cases table_ok.txt] 4]
    string is double -strict [lindex $rows 3 1]
} -result 1

test read_table-2.0 {missing file} -body {
    measure::read_table [file join $cases no_such_table.txt] 4
} -returnCodes error -match glob -result {measure::read_table: no such file:*}

test read_table-2.1 {non-numeric field} -body {
    measure::read_table [file join $cases table_bad_field.txt] 4
} -returnCodes error -match glob -result {*line 3: non-numeric field "6.1000000a0e-01"}

test read_table-2.2 {nan from a failed vector} -body {
    measure::read_table [file join $cases table_nan.txt] 4
} -returnCodes error -match glob -result {*non-numeric field "nan"}

test read_table-2.3 {row with the wrong column count} -body {
    measure::read_table [file join $cases table_bad_cols.txt] 4
} -returnCodes error -match glob -result {*line 2 has 3 fields, expected 4}

test read_table-2.4 {right file, wrong column count asked} -body {
    measure::read_table [file join $cases table_ok.txt] 2
} -returnCodes error -match glob -result {*has 4 fields, expected 2}

test read_table-2.5 {empty table} -body {
    measure::read_table [file join $cases table_empty.txt] 4
} -returnCodes error -match glob -result {*holds no data rows}

test read_table-2.6 {column count not a positive integer} -body {
    measure::read_table [file join $cases table_ok.txt] 0
} -returnCodes error -match glob -result {*positive integer*}

#----------------------------------------------------------------------
# tone_amplitude
#----------------------------------------------------------------------
test tone-1.0 {30 uV at 100 kHz, 500 kS/s, 20 samples: 30 uV, not 15 or 60} -body {
    lassign [tone 30e-6 1e5 0.3 0.0 20 2e-6] t v
    near [measure::tone_amplitude $t $v 1e5] 30e-6 0.01
} -result 1

test tone-1.1 {offset removed: 30 uV on 5 mV} -body {
    lassign [tone 30e-6 1e5 1.1 5e-3 20 2e-6] t v
    near [measure::tone_amplitude $t $v 1e5] 30e-6 0.01
} -result 1

test tone-1.7 {0.1 V offset removed when 0.2 % off the bin} -body {
    lassign [tone 30e-6 1.002e5 0.3 0.1 20 2e-6] t v
    near [measure::tone_amplitude $t $v 1.002e5] 30e-6 0.01
} -result 1

test tone-1.2 {cosine phase gives the same peak} -body {
    lassign [tone 30.0 1e5 [expr {acos(-1.0) / 2}] 0.0 20 2e-6] t v
    near [measure::tone_amplitude $t $v 1e5] 30.0 0.01
} -result 1

test tone-1.3 {tone at 200 kHz reads near zero at 100 kHz} -body {
    lassign [tone 30e-6 2e5 0.4 0.0 20 2e-6] t v
    expr {[measure::tone_amplitude $t $v 1e5] < 0.01 * 30e-6}
} -result 1

test tone-1.4 {two tones: each bin sees its own} -body {
    lassign [tone 30e-6 1e5 0.2 0.0 20 2e-6] t v1
    lassign [tone 10e-6 2e5 0.9 0.0 20 2e-6] t v2
    set v [lmap a $v1 b $v2 {expr {$a + $b}}]
    list [near [measure::tone_amplitude $t $v 1e5] 30e-6 0.01] \
        [near [measure::tone_amplitude $t $v 2e5] 10e-6 0.01]
} -result {1 1}

test tone-1.5 {record read from a file: 30 uV} -body {
    set rows [measure::read_table [file join $cases tone_30uv.txt] 2]
    set t [lmap r $rows {lindex $r 0}]
    set v [lmap r $rows {lindex $r 1}]
    near [measure::tone_amplitude $t $v 1e5] 30e-6 0.01
} -result 1

test tone-1.6 {time origin does not matter} -body {
    lassign [tone 30e-6 1e5 0.3 0.0 20 2e-6] t v
    set t [lmap x $t {expr {$x + 3.3e-6}}]
    near [measure::tone_amplitude $t $v 1e5] 30e-6 0.01
} -result 1

test tone-2.0 {unequal lengths} -body {
    lassign [tone 30e-6 1e5 0.3 0.0 20 2e-6] t v
    measure::tone_amplitude $t [lrange $v 1 end] 1e5
} -returnCodes error -match glob -result {*20 times but 19 values}

test tone-2.1 {fewer than 4 samples} -body {
    measure::tone_amplitude {0 1e-6 2e-6} {0 1 0} 5e5
} -returnCodes error -match glob -result {*3 samples, need at least 4}

test tone-2.2 {zero frequency} -body {
    lassign [tone 30e-6 1e5 0.3 0.0 20 2e-6] t v
    measure::tone_amplitude $t $v 0
} -returnCodes error -match glob -result {*frequency must be positive*}

test tone-2.3 {negative frequency} -body {
    lassign [tone 30e-6 1e5 0.3 0.0 20 2e-6] t v
    measure::tone_amplitude $t $v -1e5
} -returnCodes error -match glob -result {*frequency must be positive*}

test tone-2.4 {not coherent: 4.4 periods} -body {
    lassign [tone 30e-6 1e5 0.3 0.0 22 2e-6] t v
    measure::tone_amplitude $t $v 1e5
} -returnCodes error -match glob -result {*not an integer*}

test tone-2.5 {unequal spacing: a sample missing} -body {
    lassign [tone 30e-6 1e5 0.3 0.0 21 2e-6] t v
    measure::tone_amplitude [lreplace $t 5 5] [lreplace $v 5 5] 1e5
} -returnCodes error -match glob -result {*off the equal spacing*}

test tone-2.6 {non-numeric sample} -body {
    measure::tone_amplitude {0 1 2 3} {0 1 x 1} 0.25
} -returnCodes error -match glob -result {*values element 2 is not a number*}

#----------------------------------------------------------------------
# worst_abs
#----------------------------------------------------------------------
test worst_abs-1.0 {negative worst, first} -body {
    measure::worst_abs {-3 2}
} -result -3.0

test worst_abs-1.1 {negative worst, last} -body {
    measure::worst_abs {2 -3}
} -result -3.0

test worst_abs-1.2 {positive worst, both orders} -body {
    list [measure::worst_abs {3 -2}] [measure::worst_abs {-2 3}]
} -result {3.0 3.0}

test worst_abs-1.3 {one value keeps its sign} -body {
    measure::worst_abs {-0.5}
} -result -0.5

test worst_abs-1.4 {small values in volts} -body {
    measure::worst_abs {1e-4 -2.5e-4 2e-4}
} -result -0.00025

test worst_abs-2.0 {empty} -body {
    measure::worst_abs {}
} -returnCodes error -result {measure::worst_abs: no values}

test worst_abs-2.1 {non-numeric} -body {
    measure::worst_abs {1 two 3}
} -returnCodes error -match glob -result {*not a number: "two"}

#----------------------------------------------------------------------
# rss_uv
#----------------------------------------------------------------------
test rss_uv-1.0 {3 and 4 give 5} -body {
    measure::rss_uv {a 3 b 4}
} -result 5.0

test rss_uv-1.1 {kT/C budget: Cs 99, Ct 50, SAR 35 give 116.3} -body {
    near [measure::rss_uv {cs 99 ct 50 sar 35}] 116.3 0.001
} -result 1

test rss_uv-1.2 {one entry} -body {
    measure::rss_uv {switches 35}
} -result 35.0

test rss_uv-2.0 {empty dict} -body {
    measure::rss_uv {}
} -returnCodes error -result {measure::rss_uv: empty budget}

test rss_uv-2.1 {negative entry} -body {
    measure::rss_uv {cs 99 ct -50}
} -returnCodes error -match glob -result {*entry ct is negative*}

test rss_uv-2.2 {non-numeric entry} -body {
    measure::rss_uv {cs 99 ct fifty}
} -returnCodes error -match glob -result {*entry ct is not a number*}

test rss_uv-2.3 {not a dict} -body {
    measure::rss_uv {cs 99 ct}
} -returnCodes error -match glob -result {*not a dict*}

#----------------------------------------------------------------------
# drift_per_period
#----------------------------------------------------------------------
test drift-1.0 {rising 0.1 mV a period of 2 us} -body {
    set t {}
    set v {}
    for {set k 0} {$k < 10} {incr k} {
        lappend t [expr {$k * 1e-6}]
        lappend v [expr {0.3 + 50.0 * $k * 1e-6}]
    }
    near [measure::drift_per_period $t $v 2e-6] 1e-4 1e-6
} -result 1

test drift-1.1 {falling drift keeps its sign} -body {
    set t {}
    set v {}
    for {set k 0} {$k < 10} {incr k} {
        lappend t [expr {$k * 2e-6}]
        lappend v [expr {0.3 - 50.0 * $k * 2e-6}]
    }
    near [measure::drift_per_period $t $v 2e-6] -1e-4 1e-6
} -result 1

test drift-1.2 {flat record gives zero} -body {
    expr {abs([measure::drift_per_period {0 1 2 3} {0.5 0.5 0.5 0.5} 1])< 1e-15}
} -result 1

test drift-1.3 {least squares through scatter} -body {
    # steps of 4 every two units: slope 32/17.5, not 2
    near [measure::drift_per_period {0 1 2 3 4 5} {1 1 5 5 9 9} 1] 1.828571 1e-6
} -result 1

test drift-2.0 {two points} -body {
    measure::drift_per_period {0 1} {0 1} 1
} -returnCodes error -match glob -result {*2 points, need at least 3}

test drift-2.1 {zero span} -body {
    measure::drift_per_period {1e-6 1e-6 1e-6} {0 1 2} 2e-6
} -returnCodes error -match glob -result {*times span zero}

test drift-2.2 {unequal lengths} -body {
    measure::drift_per_period {0 1 2 3} {0 1 2} 1
} -returnCodes error -match glob -result {*4 times but 3 values}

#----------------------------------------------------------------------
# db
#----------------------------------------------------------------------
test db-1.0 {ten is 20 dB} -body {
    measure::db 10
} -result 20.0

test db-1.1 {a tenth is -20 dB} -body {
    measure::db 0.1
} -result -20.0

test db-1.2 {30 uV over 0.2 V alias is -76.5 dB} -body {
    near [measure::db [expr {30e-6 / 0.2}]] -76.478 0.0001
} -result 1

test db-2.0 {zero} -body {
    measure::db 0
} -returnCodes error -match glob -result {*ratio must be positive*}

test db-2.1 {negative} -body {
    measure::db -2
} -returnCodes error -match glob -result {*ratio must be positive*}

test db-2.2 {non-numeric} -body {
    measure::db abc
} -returnCodes error -match glob -result {*not a number*}

#----------------------------------------------------------------------
# package
#----------------------------------------------------------------------
test package-1.0 {provides jamsa::measure 1.0} -body {
    package present jamsa::measure
} -result 1.0

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
