#----------------------------------------------------------------------
# psr.tcl  Supply rejection from the sampled ripple alias
#----------------------------------------------------------------------
# Post script of the psr bench: reads $SIGNOFF_DIR/psr_samples.txt and
# $SIGNOFF_DIR/psr_ripple.txt, or the two files named on the command
# line. Errors start with "psr::NAME:".

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval psr {
    variable table  psr_samples.txt
    variable ripple psr_ripple.txt
    # supply pin against the applied ripple: 1 Ohm and 100 pF pass it
    # whole (0.1 ns), the stage's current adds under 0.2 mV
    variable ripple_tol 0.05
    # supply power off the tone, over the tone's power
    variable residue_tol 0.01
}

#----------------------------------------------------------------------
# ripple: the deck's applied frequency and peak amplitude
#----------------------------------------------------------------------
# One row, "frequency_hz amplitude_v", as the deck writes it from the
# parameters of its ripple source.
proc psr::ripple {path} {
    if {[catch {measure::read_table $path 2} rows]} {
        error "psr::ripple: $rows"
    }
    if {[llength $rows] != 1} {
        error "psr::ripple: $path holds [llength $rows] rows, expected one"
    }
    lassign [lindex $rows 0] freq amp
    if {$freq <= 0 || $amp <= 0} {
        error "psr::ripple: $path: frequency $freq and amplitude $amp must be positive"
    }
    list $freq $amp
}

#----------------------------------------------------------------------
# alias: the ripple's frequency folded by the sampling rate
#----------------------------------------------------------------------
proc psr::alias {freq rate} {
    set folded [expr {abs($freq - round($freq / $rate) * $rate)}]
    if {$folded < 1e-6 * $rate} {
        error "psr::alias: [format %.6g $freq] Hz is a multiple of the\
            [format %.6g $rate] Hz sampling rate: the alias is DC"
    }
    return $folded
}

#----------------------------------------------------------------------
# figures: gain, supply ripple and its input-referred alias
#----------------------------------------------------------------------
# Table rows: time, vod, vid, vdd at the hold-phase ends. The ripple is
# taken at the stage's supply pin at the same instants, so both tones
# are the same alias. The output tone is referred to the input by the
# gain measured on the same samples.
proc psr::figures {path ripple_path} {
    variable ripple_tol
    variable residue_tol
    lassign [ripple $ripple_path] ripple_hz applied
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

    # sampling rate from the read times (tone_amplitude checks the spacing)
    if {[llength $times] < 2} {
        error "psr::figures: $path: [llength $times] read, no sampling rate"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "psr::figures: $path: read times do not increase"
    }
    set rate [expr {([llength $times] - 1) / $span}]
    if {[catch {alias $ripple_hz $rate} alias_hz]} {
        error "psr::figures: $alias_hz"
    }

    if {[catch {measure::tone_amplitude $times $vdd $alias_hz} ripple]} {
        error "psr::figures: supply: $ripple"
    }
    if {[catch {measure::tone_amplitude $times $vod $alias_hz} alias_out]} {
        error "psr::figures: output: $alias_out"
    }
    # the ripple on the supply pin must be the one applied: its amplitude
    # at the alias, and no other tone beside it
    if {abs($ripple - $applied) > $ripple_tol * $applied} {
        error [format "psr::figures: %s: supply ripple %.4g mV at the %.6g Hz\
            alias, applied %.4g mV at %.6g Hz" $path [expr {1e3 * $ripple}]\
            $alias_hz [expr {1e3 * $applied}] $ripple_hz]
    }
    set mean 0.0
    foreach v $vdd {
        set mean [expr {$mean + $v}]
    }
    set mean [expr {$mean / [llength $vdd]}]
    set power 0.0
    foreach v $vdd {
        set power [expr {$power + ($v - $mean) ** 2}]
    }
    set power [expr {$power / [llength $vdd]}]
    set tone [expr {$ripple ** 2 / 2.0}]
    if {$power - $tone > $residue_tol * $tone} {
        error [format "psr::figures: %s: %.3g of the supply's ripple power lies\
            off the %.6g Hz alias" $path [expr {($power - $tone) / $power}]\
            $alias_hz]
    }
    set alias_in [expr {$alias_out / $gain}]
    if {$alias_in <= 0} {
        error "psr::figures: $path: no alias at the output, rejection unbounded"
    }
    dict create \
        alias_hz  $alias_hz \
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
    variable ripple
    if {[llength $argv] == 2} {
        lassign $argv path ripple_path
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $table]
        set ripple_path [file join $::env(SIGNOFF_DIR) $ripple]
    } else {
        error "psr::main: give the table and the ripple file, or set SIGNOFF_DIR"
    }
    set figures [figures $path $ripple_path]
    foreach name {psr_db alias_uv ripple_mv alias_hz} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {psr::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
