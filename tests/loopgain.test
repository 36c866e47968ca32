#----------------------------------------------------------------------
# loopgain.test  known answers for scripts/loopgain.tcl
#----------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::test

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set script [file join $here .. scripts loopgain.tcl]
source $script

set pi [expr {acos(-1)}]

# |a - b| within rel of |b|
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

# T = K / ((1 + j f/f1) (1 + j f/f2) ...) at f: poles K F1 F2 ... F
proc poles {k args} {
    set f [lindex $args end]
    set t [list $k 0.0]
    foreach p [lrange $args 0 end-1] {
        set t [loopgain::cdiv $t [list 1.0 [expr {$f / $p}]]]
    }
    return $t
}

# phase margin and crossing of K over two real poles, solved exactly:
# (1 + u/f1^2)(1 + u/f2^2) = K^2 with u = f^2
proc two_pole_margin {k f1 f2} {
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set c [expr {1.0 - $k * $k}]
    set u [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set fu [expr {sqrt($u)}]
    set pm [expr {180.0 - (atan($fu / $f1) + atan($fu / $f2)) * 180.0 / $::pi}]
    list $pm $fu
}

# rows {f Re Tv Im Tv Re Ti Im Ti [Re A Im A]} of a loop gain T (a command
# prefix called with f) broken where Zs/Zl is r (a command prefix, or a
# number): Tv = T (1 + r) + r, Ti = T (1 + 1/r) + 1/r
proc rows {tcmd rcmd {acmd {}}} {
    set out {}
    for {set e 0} {$e <= 240} {incr e} {
        set f [expr {1e3 * pow(10.0, $e / 40.0)}]
        set t [{*}$tcmd $f]
        if {[string is double -strict $rcmd]} {
            set r [list $rcmd 0.0]
        } else {
            set r [{*}$rcmd $f]
        }
        set ri [loopgain::cdiv {1.0 0.0} $r]
        set tv [loopgain::cmul $t [list [expr {1 + [lindex $r 0]}] [lindex $r 1]]]
        set tv [list [expr {[lindex $tv 0] + [lindex $r 0]}] [expr {[lindex $tv 1] + [lindex $r 1]}]]
        set ti [loopgain::cmul $t [list [expr {1 + [lindex $ri 0]}] [lindex $ri 1]]]
        set ti [list [expr {[lindex $ti 0] + [lindex $ri 0]}] [expr {[lindex $ti 1] + [lindex $ri 1]}]]
        set row [list $f {*}$tv {*}$ti]
        if {$acmd ne ""} {
            lappend row {*}[{*}$acmd $f]
        }
        lappend out $row
    }
    return $out
}

# a table file of rows in a scratch folder, removed after the tests
set scratch [tcltest::makeDirectory loopgain_scratch]
proc table {name rows} {
    set path [file join $::scratch $name]
    set f [open $path w]
    foreach row $rows {
        puts $f [join [lmap x $row {format %.12e $x}] " "]
    }
    close $f
    return $path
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
# combine
#----------------------------------------------------------------------
# T = 3 - 4j broken where Zs/Zl = 0.5 + 0.2j: Tv and Ti from the
# definitions, and T back from them; either order of the two.
test loopgain-1.0 {T from Tv and Ti, Zs/Zl complex} -body {
    set r [list 0.5 0.2]
    set ri [loopgain::cdiv {1.0 0.0} $r]
    set t {3.0 -4.0}
    set tv [loopgain::cmul $t [list 1.5 0.2]]
    set tv [list [expr {[lindex $tv 0] + 0.5}] [expr {[lindex $tv 1] + 0.2}]]
    set ti [loopgain::cmul $t [list [expr {1 + [lindex $ri 0]}] [lindex $ri 1]]]
    set ti [list [expr {[lindex $ti 0] + [lindex $ri 0]}] [expr {[lindex $ti 1] + [lindex $ri 1]}]]
    set a [loopgain::combine $tv $ti]
    set b [loopgain::combine $ti $tv]
    list [near [lindex $a 0] 3 1e-12] [near [lindex $a 1] -4 1e-12] \
        [near [lindex $b 0] 3 1e-12] [near [lindex $b 1] -4 1e-12]
} -result {1 1 1 1}

test loopgain-1.1 {Tv + Ti = -2: fails} -body {
    loopgain::combine {-1.0 0.5} {-1.0 -0.5}
} -returnCodes error -result {loopgain::combine: Tv + Ti = -2, no loop gain}

#----------------------------------------------------------------------
# margin on tables with a known answer
#----------------------------------------------------------------------
# K 100 over poles at 10 kHz and 3 MHz, Zs/Zl = 0.3: exact margin and
# crossing from the quadratic. With K 50 the margin moves by over 8 deg.
test loopgain-2.0 {two poles: margin and crossing exact} -body {
    lassign [two_pole_margin 100 1e4 3e6] pm fu
    set f [loopgain::figures [table two_pole.txt [rows {poles 100 1e4 3e6} 0.3]] 5]
    list [expr {abs([dict get $f pm] - $pm) < 0.02}] \
        [near [dict get $f ugf] [expr {$fu / 1e6}] 2e-3] \
        [dict get $f crossings] [expr {abs([dict get $f t0] - 39.957) < 0.01}]
} -result {1 1 1 1}

test loopgain-2.1 {the same loop with Tv alone reads it high} -body {
    lassign [two_pole_margin 100 1e4 3e6] pm
    set rows [rows {poles 100 1e4 3e6} 0.3]
    set fs [lmap r $rows {lindex $r 0}]
    set tvs [lmap r $rows {lrange $r 1 2}]
    set m [lindex [loopgain::margin $fs $tvs] 0]
    expr {$m - $pm > 3}
} -result 1

# three poles with a negative margin: the continuous phase passes -180,
# so the margin is negative (not 360 less)
test loopgain-2.2 {three poles: negative margin} -body {
    # K 1000 over 10 kHz, 100 kHz, 200 kHz: crossing near 0.5 MHz
    set f [loopgain::figures [table three_pole.txt [rows {poles 1000 1e4 1e5 2e5} 0.1]] 5]
    set fu [expr {[dict get $f ugf] * 1e6}]
    set want [expr {180 - (atan($fu / 1e4) + atan($fu / 1e5) + atan($fu / 2e5)) * 180 / $pi}]
    set mag [loopgain::cabs [poles 1000 1e4 1e5 2e5 $fu]]
    list [expr {[dict get $f pm] < -30}] [expr {abs([dict get $f pm] - $want) < 0.05}] \
        [expr {abs($mag - 1) < 0.01}]
} -result {1 1 1}

# three unity crossings (|T| falls through 1 at 100 kHz, a bump takes it
# over 1 again from 240 to 340 kHz): 60 deg more lag at one crossing, the
# first or the last; the least margin is taken, whichever comes first
proc bumpy {fc f} {
    set m [expr {($f > 1e4 ? 1e5 / $f : 10.0) * (1 + 4 * exp(-((log10($f / 3e5) / 0.08) ** 2)))}]
    set p [expr {(-atan($f / 1e4) * 180 / $::pi - 60 * exp(-((log10($f / $fc) / 0.1) ** 2))) * $::pi / 180}]
    list [expr {$m * cos($p)}] [expr {$m * sin($p)}]
}
test loopgain-2.3 {three crossings: the least margin, either order} -body {
    set a [loopgain::figures [table first.txt [rows {bumpy 1e5} 0.2]] 5]
    set b [loopgain::figures [table last.txt [rows {bumpy 3.45e5} 0.2]] 5]
    list [dict get $a crossings] [dict get $b crossings] \
        [expr {abs([dict get $a ugf] - 0.1) < 0.002}] [expr {[dict get $a pm] < 40}] \
        [expr {abs([dict get $b ugf] - 0.345) < 0.01}] [expr {[dict get $b pm] < 40}]
} -result {3 3 1 1 1 1}

# reversed sense, -T: the phase is counted from -180 deg where |T| peaks,
# so the margin is the loop's own less 180 deg (negative)
test loopgain-2.4 {reversed sense: margin 180 deg under the loop's own} -body {
    lassign [two_pole_margin 100 1e4 3e6] pm fu
    set f [loopgain::figures [table reversed.txt [rows {poles -100 1e4 3e6} 0.3]] 5]
    list [expr {abs([dict get $f pm] - ($pm - 180)) < 0.02}] [dict get $f sense] \
        [near [dict get $f ugf] [expr {$fu / 1e6}] 2e-3]
} -result {1 -1 1}

# j T: 84.3 deg where |T| peaks (90 less the 10 kHz pole at 1 kHz), neither sense
proc quadrature {f} {
    set t [poles 100 1e4 3e6 $f]
    list [expr {-[lindex $t 1]}] [lindex $t 0]
}
test loopgain-2.4.1 {phase of neither sense where |T| peaks: fails} -body {
    loopgain::figures [table quadrature.txt [rows quadrature 0.3]] 5
} -returnCodes error -match glob -result {*T's phase is 84.3 deg where |T| peaks*neither negative nor reversed feedback}

test loopgain-2.5 {sweep ending above unity: fails} -body {
    loopgain::figures [table above.txt [rows {poles 1e6 1e4} 0.3]] 5
} -returnCodes error -match glob -result {*the sweep ends above unity}

test loopgain-2.6 {no loop gain: fails} -body {
    loopgain::figures [table under.txt [rows {poles 0.5 1e4} 0.3]] 5
} -returnCodes error -match glob -result {*|T| peaks at -6.* dB: no loop gain to cross}

# beta: |T/A| at 10 kHz. A = 400 over a pole at 10 kHz, T = 0.25 A:
# beta 0.25; with A's magnitude doubled it reads 0.125.
proc fwd {k f} {
    poles $k 1e4 $f
}
proc quarter {f} {
    set a [fwd 400 $f]
    list [expr {0.25 * [lindex $a 0]}] [expr {0.25 * [lindex $a 1]}]
}
test loopgain-2.7 {beta from the forward gain} -body {
    set a [loopgain::figures [table beta.txt [rows quarter 0.4 {fwd 400}]] 7]
    set b [loopgain::figures [table beta2.txt [rows quarter 0.4 {fwd 800}]] 7]
    list [near [dict get $a beta] 0.25 1e-6] [near [dict get $b beta] 0.125 1e-6]
} -result {1 1}

#----------------------------------------------------------------------
# the passive loop through ngspice, broken as the benches break theirs
#----------------------------------------------------------------------
# loopgain_passive.sp: K 10 over poles at 1 MHz and 5 MHz. Behind the
# break Rs || Cs against Cl: voltage injection alone reads about 9 deg
# more.
set passive_dir [tcltest::makeDirectory loopgain_passive]
test loopgain-3.0 {passive loop: margin and crossing exact} -body {
    set old [pwd]
    cd $passive_dir
    try {
        exec ngspice -b [file join $cases loopgain_passive.sp] > ngspice.log 2>@1
    } finally {
        cd $old
    }
    lassign [two_pole_margin 10 1e6 5e6] pm fu
    set f [loopgain::figures [file join $passive_dir loopgain_passive.txt] 5]
    list [expr {abs([dict get $f pm] - $pm) < 0.05}] [near [dict get $f ugf] [expr {$fu / 1e6}] 2e-3]
} -result {1 1}

test loopgain-3.1 {passive loop: voltage injection alone is 5 deg or more off} -body {
    lassign [two_pole_margin 10 1e6 5e6] pm
    set rows [measure::read_table [file join $passive_dir loopgain_passive.txt] 5]
    set fs [lmap r $rows {lindex $r 0}]
    set tvs [lmap r $rows {lrange $r 1 2}]
    expr {[lindex [loopgain::margin $fs $tvs] 0] - $pm > 5}
} -result 1

#----------------------------------------------------------------------
# inputs that must fail
#----------------------------------------------------------------------
test loopgain-4.0 {missing table: fails} -body {
    loopgain::figures [file join $cases no_such_loop.txt] 5
} -returnCodes error -match glob -result {loopgain::read: measure::read_table: no such file:*}

test loopgain-4.1 {nan in a row: fails} -body {
    loopgain::figures [file join $cases loopgain_garbled.txt] 5
} -returnCodes error -match glob -result {loopgain::read: *non-numeric field "nan"}

test loopgain-4.2 {a row short of a column: fails} -body {
    loopgain::figures [file join $cases loopgain_short.txt] 5
} -returnCodes error -match glob -result {loopgain::read: *line 3 has 4 fields, expected 5}

test loopgain-4.3 {frequencies not rising: fails} -body {
    loopgain::figures [file join $cases loopgain_falling.txt] 5
} -returnCodes error -match glob -result {loopgain::read: *frequencies must rise*}

test loopgain-4.4 {table without the forward gain read for beta: fails} -body {
    loopgain::figures [file join $cases loopgain_falling.txt] 7
} -returnCodes error -match glob -result {loopgain::read: *has 5 fields, expected 7}

#----------------------------------------------------------------------
# main: a bench's figures, and a missing table
#----------------------------------------------------------------------
set bench_dir [tcltest::makeDirectory loopgain_bench]
test loopgain-5.0 {cmloop bench: its three figures} -body {
    file copy -force [table cm.txt [rows {poles 100 1e4 3e6} 0.3]] [file join $bench_dir cmloop.txt]
    lassign [run_script cmloop $bench_dir] status out
    list $status [regexp -all -lineanchor {^(t0_db|pm_deg|ugf_mhz) = [-0-9.e+]+$} $out]
} -result {0 3}

test loopgain-5.1 {loop bench without its gap table: hold printed, exit 1} -body {
    file copy -force [table hold.txt [rows quarter 0.4 {fwd 400}]] [file join $bench_dir loop_hold.txt]
    lassign [run_script loop $bench_dir] status out
    list $status [regexp -lineanchor {^pm_deg = } $out] [regexp {loop_gap.txt} $out] \
        [regexp -lineanchor {^pm_gap_deg} $out]
} -result {1 1 1 0}

test loopgain-5.2 {unknown bench: fails} -body {
    run_script noloop $bench_dir
} -match glob -result {1 {loopgain::main: no bench "noloop"*}}

# a table with no margin to read: why, and no figures, exit 0 (the rows
# have no value); reversed sense: said, and the negative margin printed
test loopgain-5.3 {cmloop bench with no loop gain: said, no figures, exit 0} -body {
    file copy -force [table cm_under.txt [rows {poles 0.5 1e4} 0.3]] [file join $bench_dir cmloop.txt]
    lassign [run_script cmloop $bench_dir] status out
    list $status [regexp {cmloop.txt: no phase margin, no figures: \|T\| peaks at -6} $out] \
        [regexp { = } $out]
} -result {0 1 0}

test loopgain-5.4 {cmloop bench of reversed sense: said, negative margin} -body {
    file copy -force [table cm_rev.txt [rows {poles -100 1e4 3e6} 0.3]] [file join $bench_dir cmloop.txt]
    lassign [run_script cmloop $bench_dir] status out
    list $status [regexp {cmloop.txt: reversed sense} $out] [regexp -lineanchor {^pm_deg = -[0-9]} $out]
} -result {0 1 1}

tcltest::cleanupTests
