#----------------------------------------------------------------------
# psr.tcl  Supply rejection from the sampled ripple alias
#----------------------------------------------------------------------
# Post script of the psr bench: reads $SIGNOFF_DIR/psr_samples.txt, or
# the table named on the command line. Errors start with "psr::NAME:".

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval psr {
    # 1.1 MHz ripple sampled at 500 kS/s
    variable alias_hz 100e3
    variable table    psr_samples.txt
}

#----------------------------------------------------------------------
# figures: gain, supply ripple and its input-referred alias
#----------------------------------------------------------------------
# Table rows: time, vod, vid, vdd at the hold-phase ends. The ripple is
# taken at the stage's supply pin at the same instants, so both tones
# are the same alias. The output tone is referred to the input by the
# gain measured on the same samples.
proc psr::figures {path} {
    variable alias_hz
    if {[catch {measure::read_table $path 4} rows]} {
        error "psr::figures: $rows"
    }
    set times {}
    set vod {}
    set vdd {}
    set vod_sum 0.0
    set vid_sum 0.0
    foreach row $rows {
        lassign $row t vo vi vs
        lappend times $t
        lappend vod $vo
        lappend vdd $vs
        set vod_sum [expr {$vod_sum + $vo}]
        set vid_sum [expr {$vid_sum + $vi}]
    }
    if {$vid_sum == 0} {
        error "psr::figures: $path: the differential input is zero, no gain to refer by"
    }
    set gain [expr {$vod_sum / $vid_sum}]
    if {$gain <= 0} {
        error "psr::figures: $path: gain [format %.6g $gain] is not positive"
    }

    if {[catch {measure::tone_amplitude $times $vdd $alias_hz} ripple]} {
        error "psr::figures: supply: $ripple"
    }
    if {[catch {measure::tone_amplitude $times $vod $alias_hz} alias_out]} {
        error "psr::figures: output: $alias_out"
    }
    if {$ripple <= 0} {
        error "psr::figures: $path: no ripple at the supply pin"
    }
    set alias_in [expr {$alias_out / $gain}]
    if {$alias_in <= 0} {
        error "psr::figures: $path: no alias at the output, rejection unbounded"
    }
    dict create \
        gain      $gain \
        ripple_mv [expr {1e3 * $ripple}] \
        alias_uv  [expr {1e6 * $alias_in}] \
        psr_db    [measure::db [expr {$ripple / $alias_in}]]
}

#----------------------------------------------------------------------
# main
#----------------------------------------------------------------------
proc psr::main {argv} {
    variable table
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $table]
    } else {
        error "psr::main: give the table, or set SIGNOFF_DIR"
    }
    set figures [figures $path]
    foreach name {psr_db alias_uv ripple_mv} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {psr::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
