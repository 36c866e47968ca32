#----------------------------------------------------------------------
# qfg_drift.tcl  QFG drift map: fixed point and time constant
#----------------------------------------------------------------------
# Reads the runs of make qfg-drift (one folder a corner, pattern and
# start offset, named CORNER-PATTERN-OFFSET, each holding a run.log of
# drift_alt or drift_one) and fits, per corner, pattern and side, the net
# charge per period against the gate's voltage at the end of ph1 in
# period 10: Qper = -G T (q - qfp). Prints the fixed point against the
# preset, G, the island capacitance from the known injected charge, the
# time constant C/G, and the zero-offset run's own projected distance
# beside the fitted one. Usage: tclsh qfg_drift.tcl FOLDER

package require Tcl 8.6

namespace eval drift {
    variable period 2e-6
    # injected charge per volt of dq (the decks' 1.5 uA/V for 0.5 us)
    variable cinj   0.75e-12
}

# figures "name = number" of one run.log
proc drift::read_log {path} {
    set figures [dict create]
    set f [open $path]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $f
    return $figures
}

# least squares y = a + b x
proc drift::fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    set d [expr {$n*$sxx - $sx*$sx}]
    if {$d == 0} { error "drift::fit: offsets do not differ" }
    set b [expr {($n*$sxy - $sx*$sy)/$d}]
    set a [expr {($sy - $b*$sx)/$n}]
    return [list $a $b]
}

proc drift::main {folder} {
    variable period
    variable cinj
    set runs [dict create]
    foreach dir [lsort [glob -nocomplain -type d [file join $folder *-*-*]]] {
        set logs [glob -nocomplain [file join $dir spec * * run.log]]
        if {[llength $logs] != 1} { error "drift::main: no single run.log in $dir" }
        if {[regexp {^(.*)-(alt|one)-(.*)$} [file tail $dir] -> corner pattern dq] == 0} {
            error "drift::main: folder name [file tail $dir]"
        }
        dict set runs $corner $pattern $dq [read_log [lindex $logs 0]]
    }
    if {[dict size $runs] == 0} { error "drift::main: no runs in $folder" }
    puts [format "%-5s %-4s %-4s %9s %9s %8s %8s %8s %9s %9s" \
        corner pat side qfp-pre_mV G_nS C_pF tau_us dq0_mV fit0_mV pts]
    dict for {corner patterns} $runs {
        dict for {pattern offsets} $patterns {
            foreach side {p n} {
                set xs {}; set ys {}
                foreach dq [lsort -real [dict keys $offsets]] {
                    set f [dict get $offsets $dq]
                    lappend xs [dict get $f q${side}_read_v]
                    lappend ys [expr {[dict get $f qfg_qper_${side}_ac]*1e-18}]
                }
                lassign [fit $xs $ys] a b
                set g [expr {-$b/$period}]
                set qfp [expr {-$a/$b}]
                set f0 [dict get $offsets [lindex [lsort -real [dict keys $offsets]] [expr {[llength $xs]/2}]]]
                set pre [dict get $f0 q${side}_preset_v]
                set q0 [dict get $f0 q${side}_read_v]
                # island capacitance from the injected charge and the offset reached
                set k [lindex [fit [lsort -real [dict keys $offsets]] $xs] 1]
                set c [expr {$cinj/$k}]
                puts [format "%-5s %-4s %-4s %9.2f %9.3f %8.3f %8.0f %8.2f %9.2f %9d" \
                    $corner $pattern $side [expr {1e3*($qfp - $pre)}] [expr {1e9*$g}] \
                    [expr {1e12*$c}] [expr {1e6*$c/$g}] [dict get $f0 qfg_dist_${side}_mv] \
                    [expr {1e3*($qfp - $q0)}] [llength $xs]]
            }
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh qfg_drift.tcl FOLDER"
        exit 2
    }
    if {[catch {drift::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
