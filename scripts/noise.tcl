#----------------------------------------------------------------------
# noise.tcl  Input-referred noise estimate from the noise bench's summaries
#----------------------------------------------------------------------
# Post script of the noise bench: reads noise_terms.txt, noise_island.txt,
# noise_hold.txt and noise_hold_lf.txt in $SIGNOFF_DIR, or in the folder
# named on the command line. Errors start with "noise::NAME:".
#
# Each summary holds the integrated output noise of every device and of
# each of its mechanisms. Two corrections, both by mechanism:
# - Leakage shot noise (junction ibs, ibd; gate igs, igd, igig) is left
#   out. In the hold fixture it charges a floating summing node, and in
#   the island run it passes the reset switch as a steady current; .noise
#   integrates either as if no reset came, reading millivolts. In the
#   stage the reset clears it every period: over one hold phase 1 pA
#   gives sqrt(q I T/2)/Cf = 0.8 uV. Printed as excluded.
# - The summing-node run below 1 kHz is scaled by the noise gain ng.
# - The SAR track switches' share of the hold run is left out: the SAR's
#   kT/C term counts it.

package require Tcl 8.6

namespace eval noise {
    variable leak_re  {_(ibs|ibd|igs|igd|igig)$}
    variable track_re {^n\.xh\.xsar\.xm[pn][12]\.}
    variable ota_re   {^n\.xh\.xota\.}
}

#----------------------------------------------------------------------
# readers
#----------------------------------------------------------------------
# "name value" lines
proc noise::read_terms {path} {
    if {![file isfile $path]} { error "noise::read_terms: no such file: $path" }
    set f [open $path r]
    set terms [dict create]
    foreach line [split [read $f] \n] {
        if {[llength $line] != 2} continue
        lassign $line name value
        if {![string is double -strict $value]} {
            error "noise::read_terms: $path: $name is not a number: \"$value\""
        }
        dict set terms $name [expr {double($value)}]
    }
    close $f
    foreach name {kt gain cs cf ct csar beta csum_ff cq ng} {
        if {![dict exists $terms $name]} { error "noise::read_terms: $path: no $name" }
    }
    return $terms
}

# integrated output noise power (V^2) by name, from lines
# "onoise_total_NAME = value"; the total under the empty name. A name
# written twice (PSP's two flicker entries, one of them zero) adds up.
proc noise::read_summary {path} {
    if {![file isfile $path]} { error "noise::read_summary: no such file: $path" }
    set f [open $path r]
    set out [dict create]
    foreach line [split [read $f] \n] {
        if {![regexp {^onoise_total(_(.*\S))?\s*=\s*(\S+)\s*$} $line -> - name value]} continue
        if {![string is double -strict $value]} {
            error "noise::read_summary: $path: $name is not a number: \"$value\""
        }
        set p [expr {double($value) ** 2}]
        if {[dict exists $out $name]} { set p [expr {$p + [dict get $out $name]}] }
        dict set out $name $p
    }
    close $f
    if {![dict exists $out ""]} { error "noise::read_summary: $path: no onoise_total" }
    return $out
}

#----------------------------------------------------------------------
# power sums over devices and mechanisms
#----------------------------------------------------------------------
# A name is a mechanism of the longest other name that it starts with,
# followed by "_"; otherwise it is a device. A device's power is the sum
# of its mechanisms': ngspice's per-device total for a compiled (OSDI)
# model is not their sum (a 2 pF switch reads 2.5 times its kT/C) while
# onoise_total is. Returns a dict: device -> {power leak flicker}.
proc noise::by_device {summary} {
    variable leak_re
    set devs [dict create]
    set mechs {}
    dict for {name p} $summary {
        if {$name eq ""} continue
        set owner ""
        set k [string length $name]
        while {[set k [string last "_" $name [expr {$k - 1}]]] > 0} {
            set prefix [string range $name 0 [expr {$k - 1}]]
            if {[dict exists $summary $prefix]} {
                set owner $prefix
                break
            }
        }
        if {$owner eq ""} {
            dict set devs $name [list $p 0.0 0.0 0]
        } else {
            lappend mechs $owner [string range $name [expr {$k + 1}] end] $p
        }
    }
    foreach {owner mech p} $mechs {
        if {![dict exists $devs $owner]} continue
        lassign [dict get $devs $owner] sum leak fl n
        if {$n == 0} { set sum 0.0 }
        set sum [expr {$sum + $p}]
        if {[regexp $leak_re "_$mech"]} {
            set leak [expr {$leak + $p}]
        } elseif {$mech eq "flicker"} {
            set fl [expr {$fl + $p}]
        }
        dict set devs $owner [list $sum $leak $fl [incr n]]
    }
    return $devs
}

# the n largest device mechanisms, leakage shot noise apart, for the notes
proc noise::top {summary n} {
    variable leak_re
    set rows {}
    dict for {name p} $summary {
        if {$name eq "" || [regexp $leak_re $name]} continue
        if {![regexp {\.nsg13_lv_[np]mos_[a-z]+$} $name] && ![regexp { noise$} $name]} continue
        lappend rows [list $name [expr {sqrt($p)}]]
    }
    set out {}
    foreach row [lrange [lsort -real -decreasing -index 1 $rows] 0 [expr {$n - 1}]] {
        lappend out {*}$row
    }
    return $out
}

#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
proc noise::figures {dir} {
    variable track_re
    variable ota_re
    set t    [read_terms   [file join $dir noise_terms.txt]]
    set isl  [read_summary [file join $dir noise_island.txt]]
    set hold [read_summary [file join $dir noise_hold.txt]]
    set hlf  [read_summary [file join $dir noise_hold_lf.txt]]
    dict with t {}
    if {$gain <= 0} { error "noise::figures: gain [format %.6g $gain] is not positive" }

    # (a) island: integrator volts to charge to output volts to input
    set p_isl 0.0
    set p_isl_leak 0.0
    set p_all 0.0
    dict for {dev v} [by_device $isl] {
        lassign $v p leak
        set p_isl [expr {$p_isl + max($p - $leak, 0.0)}]
        set p_isl_leak [expr {$p_isl_leak + $leak}]
        set p_all [expr {$p_all + $p}]
    }
    set isl_cover [expr {$p_all / [dict get $isl ""]}]
    set to_in [expr {$cq / $cf / $gain}]

    # (b) hold: everything but leakage and the SAR track switches
    set p_hold 0.0
    set p_hold_leak 0.0
    set p_track 0.0
    set p_ota 0.0
    set p_ota_fl 0.0
    set p_all 0.0
    dict for {dev v} [by_device $hold] {
        lassign $v p_dev leak fl
        set p [expr {max($p_dev - $leak, 0.0)}]
        set p_all [expr {$p_all + $p_dev}]
        set p_hold_leak [expr {$p_hold_leak + $leak}]
        if {[regexp $track_re $dev]} {
            set p_track [expr {$p_track + $p}]
            continue
        }
        set p_hold [expr {$p_hold + $p}]
        if {[regexp $ota_re $dev]} {
            set p_ota [expr {$p_ota + $p}]
            set p_ota_fl [expr {$p_ota_fl + $fl}]
        }
    }
    set hold_cover [expr {$p_all / [dict get $hold ""]}]

    # (b) below 1 kHz: summing-node noise times the noise gain ng
    set g2 [expr {$ng ** 2}]
    set p_lf 0.0
    set p_lf_ota 0.0
    dict for {dev v} [by_device $hlf] {
        lassign $v p_dev leak fl
        if {[regexp $track_re $dev]} continue
        set p [expr {$g2 * max($p_dev - $leak, 0.0)}]
        set p_lf [expr {$p_lf + $p}]
        if {[regexp $ota_re $dev]} {
            set p_lf_ota [expr {$p_lf_ota + $p}]
            set p_ota_fl [expr {$p_ota_fl + $g2 * $fl}]
        }
    }
    set p_hold [expr {$p_hold + $p_lf}]
    set p_ota [expr {$p_ota + $p_lf_ota}]

    # (c) SAR sample capacitors, both sides
    set sar [expr {sqrt(2.0 * $kt / $csar) / $gain}]

    # excess factor: the OTA's own white hold-phase noise power at the SAR
    # (flicker apart) over the single-pole form 2 kT/(beta CL), with the
    # loop's own beta = 1/ng and CL = Csar + Cf (1 - beta)
    set b [expr {1.0 / $ng}]
    set cl [expr {$csar + $cf * (1.0 - $b)}]
    set ota_n [expr {($p_ota - $p_ota_fl) / (2.0 * $kt / ($b * $cl))}]

    set isl_uv  [expr {1e6 * sqrt($p_isl) * $to_in}]
    set hold_uv [expr {1e6 * sqrt($p_hold) / $gain}]
    set sar_uv  [expr {1e6 * $sar}]
    dict create \
        island_uv         $isl_uv \
        island_formula_uv [expr {1e6 * sqrt(2.0 * $kt * 1e-15 * $csum_ff) / $cf / $gain}] \
        hold_uv           $hold_uv \
        hold_below_1k_uv  [expr {1e6 * sqrt($p_lf) / $gain}] \
        hold_ota_uv       [expr {1e6 * sqrt($p_ota) / $gain}] \
        hold_ota_flicker_uv [expr {1e6 * sqrt($p_ota_fl) / $gain}] \
        hold_ota_white_uv [expr {1e6 * sqrt(max($p_ota - $p_ota_fl, 0.0)) / $gain}] \
        sar_uv            $sar_uv \
        sar_track_run_uv  [expr {1e6 * sqrt($p_track) / $gain}] \
        ota_n             $ota_n \
        island_leak_excluded_uv [expr {1e6 * sqrt($p_isl_leak) * $to_in}] \
        hold_leak_excluded_uv   [expr {1e6 * sqrt($p_hold_leak) / $gain}] \
        island_device_cover $isl_cover \
        hold_device_cover   $hold_cover \
        vin_uvrms         [expr {sqrt($isl_uv ** 2 + $hold_uv ** 2 + $sar_uv ** 2)}]
}

#----------------------------------------------------------------------
# main
#----------------------------------------------------------------------
proc noise::main {argv} {
    if {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        error "noise::main: give the run folder, or set SIGNOFF_DIR"
    }
    set figures [figures $dir]
    foreach run {island hold} {
        puts "largest $run contributions, output volts (leakage shot noise apart):"
        foreach {name v} [top [read_summary [file join $dir noise_$run.txt]] 6] {
            puts [format "  %-48s %.3g" $name $v]
        }
    }
    puts "estimate: input-referred, differential; island, hold and SAR terms each counted once"
    foreach name {island_uv island_formula_uv hold_uv hold_below_1k_uv hold_ota_uv hold_ota_flicker_uv
                  hold_ota_white_uv sar_uv sar_track_run_uv ota_n island_leak_excluded_uv hold_leak_excluded_uv
                  island_device_cover hold_device_cover vin_uvrms} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
