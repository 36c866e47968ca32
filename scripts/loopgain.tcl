#----------------------------------------------------------------------
# loopgain.tcl  Loop gain by double injection, and its phase margin
#----------------------------------------------------------------------
# Post script of the loop and cmloop benches. Each deck breaks its loop
# at one point and runs two AC sweeps there (R. D. Middlebrook, Measurement
# of loop gain in feedback systems, Int. J. Electronics 38 (1975)):
# - a voltage source in series with the break: Tv = -v(return) / v(forward);
# - a current into the forward side, that source at 0 V:
#   Ti = i(back through the source) / i(into the forward side).
# With Zs the impedance behind the return side and Zl the forward side's,
# Tv = T (1 + Zs/Zl) + Zs/Zl and Ti = T (1 + Zl/Zs) + Zl/Zs, so
#   T = (Tv Ti - 1) / (Tv + Ti + 2)
# whatever the two impedances. Voltage injection alone reads T only where
# Zs << Zl, which a capacitive summing node or a gate's wiring is not.
#
# A table row: frequency, Re Tv, Im Tv, Re Ti, Im Ti, and where the deck
# has a forward gain A to refer by (the OTA's own), Re A, Im A. Errors
# start with "loopgain::NAME:".

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loopgain {
    # each bench's tables in $SIGNOFF_DIR and the names it prints:
    # t0 (dB at t0_hz), pm (deg), ugf (MHz), beta (|T/A| at beta_hz)
    variable benches {
        loop {
            loop_hold.txt {t0 t0_db pm pm_deg ugf ugf_mhz beta beta_hold}
            loop_gap.txt  {pm pm_gap_deg ugf ugf_gap_mhz beta beta_gap}
        }
        cmloop {
            cmloop.txt    {t0 t0_db pm pm_deg ugf ugf_mhz}
        }
    }
    variable t0_hz   1e3
    variable beta_hz 1e4
    # where |T| peaks its phase must lie within this of 0 deg (negative
    # feedback) or of 180 deg (reversed sense)
    variable peak_phase_tol 45.0
}

#----------------------------------------------------------------------
# complex arithmetic on {re im}
#----------------------------------------------------------------------
proc loopgain::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "loopgain::cdiv: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc loopgain::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

#----------------------------------------------------------------------
# combine: T from the two injections' ratios
#----------------------------------------------------------------------
proc loopgain::combine {tv ti} {
    lassign $tv vr vi
    lassign $ti ir ii
    set num [cmul $tv $ti]
    set num [list [expr {[lindex $num 0] - 1.0}] [lindex $num 1]]
    set den [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]]
    if {[catch {cdiv $num $den} t]} {
        error "loopgain::combine: Tv + Ti = -2, no loop gain"
    }
    return $t
}

#----------------------------------------------------------------------
# read: the table's frequencies, T and A (A empty if the table has none)
#----------------------------------------------------------------------
proc loopgain::read {path ncols} {
    if {$ncols ni {5 7}} {
        error "loopgain::read: $ncols columns, expected 5 or 7"
    }
    if {[catch {measure::read_table $path $ncols} rows]} {
        error "loopgain::read: $rows"
    }
    if {[llength $rows] < 2} {
        error "loopgain::read: $path holds [llength $rows] row, no sweep"
    }
    set freqs {}
    set ts {}
    set as {}
    set last 0.0
    foreach row $rows {
        set f [lindex $row 0]
        if {$f <= $last} {
            error "loopgain::read: $path: frequencies must rise from above 0, [format %.6g $f] after [format %.6g $last]"
        }
        set last $f
        lappend freqs $f
        lappend ts [combine [lrange $row 1 2] [lrange $row 3 4]]
        if {$ncols == 7} {
            lappend as [lrange $row 5 6]
        }
    }
    list $freqs $ts $as
}

#----------------------------------------------------------------------
# phases: continuous phase in degrees from the lowest frequency
#----------------------------------------------------------------------
proc loopgain::phases {ts} {
    set out {}
    set prev {}
    foreach t $ts {
        lassign $t re im
        set p [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$prev ne ""} {
            set d [expr {$p - $prev}]
            set d [expr {$d - 360.0 * round($d / 360.0)}]
            set p [expr {$prev + $d}]
        }
        lappend out $p
        set prev $p
    }
    return $out
}

#----------------------------------------------------------------------
# at: a magnitude interpolated at frequency f, linear in log f
#----------------------------------------------------------------------
proc loopgain::at {freqs values f} {
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "loopgain::at: [format %.6g $f] Hz lies outside the sweep\
            ([format %.6g [lindex $freqs 0]] to [format %.6g [lindex $freqs end]] Hz)"
    }
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set f1 [lindex $freqs $k]
        if {$f <= $f1} {
            set f0 [lindex $freqs [expr {$k - 1}]]
            set u [expr {log($f / $f0) / log($f1 / $f0)}]
            set v0 [lindex $values [expr {$k - 1}]]
            set v1 [lindex $values $k]
            return [expr {$v0 + $u * ($v1 - $v0)}]
        }
    }
    return [lindex $values end]
}

#----------------------------------------------------------------------
# margin: the least phase margin over every unity crossing of |T|
#----------------------------------------------------------------------
# Returns {pm_deg ugf_hz crossings sense}, sense 1 for negative feedback
# where |T| peaks and -1 for reversed. Magnitude in dB and phase are taken
# linear in log f between the two points around each crossing.
proc loopgain::margin {freqs ts} {
    variable peak_phase_tol
    set db {}
    foreach t $ts {
        set m [cabs $t]
        if {$m <= 0} {
            error "loopgain::margin: |T| is zero"
        }
        lappend db [expr {20.0 * log10($m)}]
    }
    # where |T| peaks the loop must feed back negatively: phase near 0,
    # on the branch that the continuous phase is then counted from (below
    # the peak, the switches' off resistance on the floating nodes lets
    # the loop gain fall and its phase lead)
    set peak 0
    for {set k 1} {$k < [llength $db]} {incr k} {
        if {[lindex $db $k] > [lindex $db $peak]} {
            set peak $k
        }
    }
    if {[lindex $db $peak] <= 0} {
        error [format "loopgain::margin: |T| peaks at %.3g dB: no loop gain to cross"\
            [lindex $db $peak]]
    }
    # the continuous phase, on the branch where the peak's phase lies near
    # 0 (negative feedback) or near -180 deg (reversed sense: the loop is
    # already at the point of instability there, and its margin comes out
    # at or under 0)
    set ph [phases $ts]
    set p [lindex $ph $peak]
    set p0 [expr {$p - 360.0 * round($p / 360.0)}]
    if {abs($p0) <= $peak_phase_tol} {
        set sense 1
        set target $p0
    } elseif {abs($p0) >= 180.0 - $peak_phase_tol} {
        set sense -1
        set target [expr {$p0 > 0 ? $p0 - 360.0 : $p0}]
    } else {
        error [format "loopgain::margin: T's phase is %.1f deg where |T| peaks,\
            at %.6g Hz: neither negative nor reversed feedback" $p0\
            [lindex $freqs $peak]]
    }
    set shift [expr {$target - $p}]
    set ph [lmap q $ph {expr {$q + $shift}}]
    if {[lindex $db end] >= 0} {
        error [format "loopgain::margin: |T| is %.3g dB at the highest frequency,\
            %.6g Hz: the sweep ends above unity" [lindex $db end] [lindex $freqs end]]
    }
    set best {}
    set count 0
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set d0 [lindex $db [expr {$k - 1}]]
        set d1 [lindex $db $k]
        if {($d0 > 0) == ($d1 > 0)} continue
        incr count
        set u [expr {$d0 / ($d0 - $d1)}]
        set f0 [lindex $freqs [expr {$k - 1}]]
        set f1 [lindex $freqs $k]
        set f [expr {$f0 * pow($f1 / $f0, $u)}]
        set p0 [lindex $ph [expr {$k - 1}]]
        set p1 [lindex $ph $k]
        set pm [expr {180.0 + $p0 + $u * ($p1 - $p0)}]
        if {$best eq "" || $pm < [lindex $best 0]} {
            set best [list $pm $f]
        }
    }
    list {*}$best $count $sense
}

#----------------------------------------------------------------------
# figures: t0_db, pm_deg, ugf_hz and, with A, beta from one table
#----------------------------------------------------------------------
proc loopgain::figures {path ncols} {
    variable t0_hz
    variable beta_hz
    lassign [read $path $ncols] freqs ts as
    if {[catch {margin $freqs $ts} m]} {
        error "loopgain::figures: $path: $m"
    }
    lassign $m pm ugf count sense
    set mags {}
    foreach t $ts {
        lappend mags [cabs $t]
    }
    set out [dict create pm $pm ugf [expr {$ugf / 1e6}] crossings $count sense $sense]
    if {[catch {at $freqs $mags $t0_hz} t0]} {
        error "loopgain::figures: $path: $t0"
    }
    dict set out t0 [measure::db $t0]
    if {[llength $as]} {
        set ratio {}
        foreach t $ts a $as {
            if {[cabs $a] == 0} {
                error "loopgain::figures: $path: the forward gain is zero"
            }
            lappend ratio [expr {[cabs $t] / [cabs $a]}]
        }
        if {[catch {at $freqs $ratio $beta_hz} beta]} {
            error "loopgain::figures: $path: $beta"
        }
        dict set out beta $beta
    }
    return $out
}

#----------------------------------------------------------------------
# main: a bench's figures, from its tables in a folder
#----------------------------------------------------------------------
# Arguments: the bench's name, and the folder (default $SIGNOFF_DIR).
# Every table is read. A table whose loop has no margin to read (no loop
# gain, no unity crossing, a sweep that ends above unity, a phase of
# neither sense) prints why and none of its figures, so its rows have no
# value; a missing or unreadable table fails the run after the others'
# figures are printed.
proc loopgain::main {argv} {
    variable benches
    if {[llength $argv] == 2} {
        lassign $argv bench dir
    } elseif {[llength $argv] == 1 && [info exists ::env(SIGNOFF_DIR)]} {
        set bench [lindex $argv 0]
        set dir $::env(SIGNOFF_DIR)
    } else {
        error "loopgain::main: give the bench and its folder, or the bench with SIGNOFF_DIR set"
    }
    if {![dict exists $benches $bench]} {
        error "loopgain::main: no bench \"$bench\" (known: [dict keys $benches])"
    }
    set failed {}
    foreach {table names} [dict get $benches $bench] {
        set ncols [expr {[dict exists $names beta] ? 7 : 5}]
        if {[catch {figures [file join $dir $table] $ncols} figures]} {
            if {[string match "loopgain::figures: *loopgain::margin: *" $figures]} {
                puts "$table: no phase margin, no figures: [regsub {^.*loopgain::margin: } $figures {}]"
            } else {
                lappend failed $figures
            }
            continue
        }
        if {[dict get $figures sense] < 0} {
            puts "$table: reversed sense: T is negative where |T| peaks, its phase counted from -180 deg"
        }
        foreach {key name} $names {
            set value [dict get $figures $key]
            puts [format "%s = %.6g" $name $value]
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loopgain::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
