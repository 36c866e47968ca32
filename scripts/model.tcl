#----------------------------------------------------------------------
# model.tcl  The model bench: block runs, model parameters, agreement
#----------------------------------------------------------------------
# Command of the bench `model`, run once at each corner in $SIGNOFF_DIR:
#  1. model_ota.cir: the OTA's gain in the hold-phase fixture (as the
#     ota_ac bench), the network's capacitances and the feedback factor
#     at 10 kHz (as the noise bench reads them).
#  2. model_stage.cir: the whole stage; zero input, then a +0.4 V
#     differential input sampled in period 6, whose hold phase is held
#     3 us. That hold phase gives the slew rate (the largest slope
#     between 10 % and 90 % of the step), the settling time constant
#     (the error's logarithm between 1 % and 0.1 % of the step, see
#     step_figures) and the settled output (2995 ns in); period 5 gives
#     the output offset.
#  3. the real-number model (model/jamsa.sv) in Icarus with those
#     parameters: the same input and hold, then -0.4 V; and a coherent
#     sine in the benches' phases.
# Prints err_mv (|model - transistors|, settled outputs of the +0.4 V
# step), gain (the model's, from its +0.4 V and -0.4 V outputs 965 ns into
# the hold phase, where the main bench reads the transistors; gain_settled
# from the settled outputs),
# sfdr_db (the model's, noise-free) and every parameter it took; err_mid_mv
# compares the two 965 ns into the hold phase, where the benches' phases
# end it. The model is linear once settled: its SFDR, read 965 ns into
# each hold phase, comes from what is left of the slew there.
# Errors start with "model::NAME:"; every one exits non-zero.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    # slew: largest slope over slew_span, s, between these shares of the step
    variable slew_lo 0.1
    variable slew_hi 0.9
    variable slew_span 5e-9
    # settling: error's logarithm between these shares of the step
    variable tail_hi 0.01
    variable tail_lo 0.001
    # the read must lie this many tau after the error leaves tail_lo, so
    # that the read is the final value (e^-3: 5 % of tail_lo left)
    variable settled_taus 3.0
    # stage deck: period 6's hold phase, from its start to the settled read, s
    variable hold_start 13.0e-6
    variable read_final 15.995e-6
    variable vstep      0.4
    # sine for the SFDR: coherent, CYCLES over NSAMP periods
    variable nsamp  256
    variable cycles 31
}

#----------------------------------------------------------------------
# fill: a deck template with its @NAME@ fields
#----------------------------------------------------------------------
proc model::fill {text fields} {
    set map {}
    dict for {name value} $fields {
        lappend map "@$name@" $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text field]} {
        error "model::fill: field $field left unfilled"
    }
    return $text
}

#----------------------------------------------------------------------
# scnet_caps: the kit capacitors of the network cell, by class
#----------------------------------------------------------------------
# In the subcircuit scnet, a cap_cmim from the summing node sump to the
# Cs bottom plate bsp is Cs, to voutp Cf, to the Ct bottom plate btp Ct
# (side p; side n mirrors it). Returns a dict cs/cf/ct -> list of {w l}
# with w and l as written. Each class must be there.
proc model::scnet_caps {text} {
    set text [string map [list "\n+" " "] $text]
    set inside 0
    set found [dict create cs {} cf {} ct {}]
    set plates {bsp cs voutp cf btp ct}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "scnet"} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            break
        }
        if {[string index [lindex $words 0] 0] ne "x" || [lsearch -exact $words cap_cmim] < 0} {
            continue
        }
        lassign $words name a b
        set ends [lsort [list $a $b]]
        if {"sump" ni $ends} continue
        set other [lindex [lsearch -inline -all -not -exact $ends sump] 0]
        if {![dict exists $plates $other]} continue
        if {![regexp {\mw=(\S+)} $line -> w] || ![regexp {\ml=(\S+)} $line -> l]} {
            error "model::scnet_caps: $name has no w and l: \"[string trim $line]\""
        }
        dict lappend found [dict get $plates $other] [list $w $l]
    }
    if {$inside} {
        error "model::scnet_caps: the subcircuit scnet has no .ends"
    }
    dict for {class list} $found {
        if {[llength $list] == 0} {
            error "model::scnet_caps: no $class capacitor (cap_cmim from sump) in the subcircuit scnet"
        }
    }
    return $found
}

# probe lines: one AC source per class on copies of its capacitors
proc model::probes {caps} {
    set lines {}
    dict for {class list} $caps {
        set node p$class
        lappend lines [format "VP%s   %s  0  dc 0 ac 1" [string toupper $class] $node]
        set k 0
        foreach size $list {
            lassign $size w l
            lappend lines [format "XP%s%d  %s  0  cap_cmim w=%s l=%s" \
                [string toupper $class] [incr k] $node $w $l]
        }
    }
    join $lines \n
}

#----------------------------------------------------------------------
# log_values: the figures an ngspice log echoed, as "name = number"
#----------------------------------------------------------------------
# Every name asked for must be there, once or with equal values, and be
# a finite number. An error line or a failed measure in the log fails.
proc model::log_values {path names} {
    if {![file isfile $path]} {
        error "model::log_values: no such log: $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    foreach pattern {
        {(?im)^\s*(error|fatal)\y.*$}
        {(?im)^.*timestep too small.*$}
        {(?im)^.*simulation\(s\) aborted.*$}
        {(?im)^.*\mmeas\w*\s.*failed!.*$}
        {(?im)^\s*warning: .*no such vector.*$}
    } {
        if {[regexp $pattern $text line]} {
            error "model::log_values: $path: \"[string trim $line]\""
        }
    }
    set values [dict create]
    foreach name $names {
        set seen [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $seen] == 0} {
            error "model::log_values: $path has no value of $name"
        }
        set value {}
        foreach {- x} $seen {
            if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
                error "model::log_values: $path: $name is not a finite number: \"$x\""
            }
            if {$value ne {} && $x != $value} {
                error "model::log_values: $path: $name printed as $value and $x"
            }
            set value $x
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

#----------------------------------------------------------------------
# waveform helpers: rows {t v}, t increasing
#----------------------------------------------------------------------
proc model::Rows {caller rows} {
    if {[llength $rows] < 2} {
        error "model::$caller: [llength $rows] points, need at least 2"
    }
    set last {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "model::$caller: a row is not \"t v\": \"$row\""
        }
        lassign $row t v
        foreach x [list $t $v] {
            if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
                error "model::$caller: not a finite number: \"$x\""
            }
        }
        if {$last ne {} && $t <= $last} {
            error "model::$caller: times do not increase at $t"
        }
        set last $t
    }
    return $rows
}

# the value at time at, linear between points
proc model::value_at {rows at} {
    Rows value_at $rows
    set prev {}
    foreach row $rows {
        lassign $row t v
        if {$t == $at} {
            return $v
        }
        if {$t > $at} {
            if {$prev eq {}} break
            lassign $prev t0 v0
            return [expr {$v0 + ($v - $v0) * ($at - $t0) / ($t - $t0)}]
        }
        set prev $row
    }
    error "model::value_at: $at lies outside [lindex $rows 0 0] to [lindex $rows end 0]"
}

# the rows from t0 to t1, both included
proc model::window {rows t0 t1} {
    set out {}
    foreach row [Rows window $rows] {
        set t [lindex $row 0]
        if {$t >= $t0 && $t <= $t1} {
            lappend out $row
        }
    }
    if {[llength $out] < 2} {
        error "model::window: [llength $out] points from $t0 to $t1"
    }
    return $out
}

# first time, from the start, that v reaches level in the direction dir
# (+1 rising, -1 falling), linear between points
proc model::crossing {rows level dir} {
    set prev {}
    foreach row $rows {
        lassign $row t v
        if {$dir * ($v - $level) >= 0} {
            if {$prev eq {}} {
                return $t
            }
            lassign $prev t0 v0
            return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set prev $row
    }
    error "model::crossing: the waveform never reaches [format %.6g $level]"
}

#----------------------------------------------------------------------
# step_figures: slew rate and settling time constant of one step
#----------------------------------------------------------------------
# rows: the hold phase, from its start (output at the reset level) to
# the read (the settled output). The step S = read - start, of either
# sign.
# Slew: the largest slope in the step's direction, each slope taken over
# slew_span, between the crossings of slew_lo S and slew_hi S (the kick
# of the bottom-plate switches at the start lies before them).
# Settling: e = final - v. t_hi and t_lo are the last times that |e|
# leaves tail_hi |S| and tail_lo |S|; tau = (t_lo - t_hi) / ln(tail_hi /
# tail_lo), the line through ln|e| at the two levels. For a first-order
# tail this is its time constant; for a ringing one, its envelope's, the
# time constant that a settling error at the read follows.
# The read counts as the final value only when it lies settled_taus tau
# after t_lo; else the output has not settled and the step fails.
# overshoot_pct: the farthest the output goes past the final value.
# Returns a dict: start final step sr_v_per_us tau_ns t_hi t_lo
# overshoot_pct.
proc model::step_figures {rows} {
    variable slew_lo
    variable slew_hi
    variable slew_span
    variable tail_hi
    variable tail_lo
    variable settled_taus
    Rows step_figures $rows
    set start [lindex $rows 0 1]
    set final [lindex $rows end 1]
    set step  [expr {$final - $start}]
    if {abs($step) < 1e-3} {
        error "model::step_figures: the step is [format %.3g $step] V: no step"
    }
    set dir [expr {$step > 0 ? 1 : -1}]
    set mag [expr {abs($step)}]
    # slew
    set t_a [crossing $rows [expr {$start + $slew_lo * $step}] $dir]
    set t_b [crossing $rows [expr {$start + $slew_hi * $step}] $dir]
    if {$t_b - $t_a < $slew_span} {
        error "model::step_figures: [format %.3g [expr {1e9 * ($t_b - $t_a)}]] ns from            $slew_lo to $slew_hi of the step, under the slope span"
    }
    set sr 0.0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $t_a} continue
        if {$t + $slew_span > $t_b} break
        set slope [expr {$dir * ([value_at $rows [expr {$t + $slew_span}]] - [lindex $row 1]) / $slew_span}]
        set sr [expr {max($sr, $slope)}]
    }
    if {$sr <= 0} {
        error "model::step_figures: the output does not move towards the step"
    }
    # settling: last exits from the two bands, scanning back from the read
    set t_hi {}
    set t_lo {}
    set overshoot 0.0
    set next {}
    foreach row [lreverse $rows] {
        lassign $row t v
        set e [expr {abs($final - $v)}]
        set overshoot [expr {max($overshoot, $dir * ($v - $final))}]
        foreach level [list $tail_lo $tail_hi] var {t_lo t_hi} {
            if {[set $var] eq {} && $e >= $level * $mag} {
                if {$next eq {}} {
                    error "model::step_figures: the error at the read is over                        $level of the step: the output has not settled"
                }
                lassign $next t1 e1
                set $var [expr {$t + ($e - $level * $mag) * ($t1 - $t) / ($e - $e1)}]
            }
        }
        set next [list $t $e]
    }
    if {$t_hi eq {} || $t_lo eq {}} {
        error "model::step_figures: the error never exceeds $tail_hi of the step"
    }
    if {$t_lo <= $t_hi} {
        error "model::step_figures: the error leaves $tail_lo of the step before $tail_hi"
    }
    set tau [expr {($t_lo - $t_hi) / log(double($tail_hi) / $tail_lo)}]
    set t_read [lindex $rows end 0]
    if {$t_read - $t_lo < $settled_taus * $tau} {
        error "model::step_figures: the error leaves $tail_lo of the step\
            [format %.3g [expr {1e9 * ($t_read - $t_lo)}]] ns before the read,\
            under $settled_taus tau ([format %.3g [expr {1e9 * $tau}]] ns):\
            the output has not settled"
    }
    if {$t_hi < $t_a} {
        error "model::step_figures: the output is within $tail_hi of the step before\
            it crosses $slew_lo of it"
    }
    dict create start $start final $final step $step \
        sr_v_per_us [expr {1e-6 * $sr}] \
        tau_ns [expr {1e9 * $tau}] \
        t_hi $t_hi t_lo $t_lo overshoot_pct [expr {100.0 * $overshoot / $mag}]
}

#----------------------------------------------------------------------
# sfdr: spurious-free dynamic range of a coherent record, dB
#----------------------------------------------------------------------
# Full DFT of the N values; the fundamental is bin CYCLES and must be
# the largest; spurs are every other bin from 1 to N/2 (DC left out).
proc model::sfdr {values cycles} {
    set v [measure::Numbers sfdr values $values]
    set n [llength $v]
    if {$n < 16} {
        error "model::sfdr: $n samples, need at least 16"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $n} {
        error "model::sfdr: $cycles cycles in $n samples"
    }
    set pi [expr {acos(-1.0)}]
    set mags {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set re 0.0
        set im 0.0
        set i 0
        foreach x $v {
            set ph [expr {2.0 * $pi * (($k * $i) % $n) / $n}]
            set re [expr {$re + $x * cos($ph)}]
            set im [expr {$im - $x * sin($ph)}]
            incr i
        }
        lappend mags [expr {hypot($re, $im)}]
    }
    set fund [lindex $mags $cycles]
    set spur 0.0
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {$k == $cycles} continue
        set spur [expr {max($spur, [lindex $mags $k])}]
    }
    if {$fund <= $spur} {
        error "model::sfdr: bin $cycles is not the largest: no tone at $cycles cycles"
    }
    if {$spur == 0} {
        error "model::sfdr: no spur at all: the record is not a computed one"
    }
    expr {20.0 * log10($fund / $spur)}
}

#----------------------------------------------------------------------
# running the tools
#----------------------------------------------------------------------
proc model::Read {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc model::Write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# ngspice in batch mode; its own output to the log
proc model::ngspice {dir deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck -o $log >& [file rootname $deck].out} message]} {
        error "model::ngspice: $deck: $message (see $log)"
    }
    return $log
}

# the model in Icarus: tb parameters as a dict; returns vvp's output
proc model::icarus {dir params} {
    variable here
    set root [file dirname $here]
    set args {}
    dict for {name value} $params {
        lappend args -Pjamsa_model_tb.$name=$value
    }
    set vvp [file join $dir model.vvp]
    if {[catch {exec iverilog -g2012 -s jamsa_model_tb {*}$args -o $vvp \
            [file join $root model jamsa.sv] [file join $root model jamsa_model_tb.sv] 2>@1} message]} {
        error "model::icarus: iverilog: $message"
    }
    if {[catch {exec vvp -n $vvp 2>@1} out]} {
        error "model::icarus: vvp: $out"
    }
    if {![regexp -line {^done$} $out]} {
        error "model::icarus: the model bench did not finish: [string range $out 0 200]"
    }
    return $out
}

# "KEY INDEX VALUE" lines of the model bench
proc model::model_lines {out key} {
    set rows {}
    foreach {- i x} [regexp -all -inline -line "^$key (\\S+) (\\S+)$" $out] {
        lappend rows [list $i $x]
    }
    if {[llength $rows] == 0} {
        error "model::model_lines: the model bench printed no $key line"
    }
    return $rows
}

proc model::model_read {out key k} {
    foreach row [model_lines $out $key] {
        if {[lindex $row 0] == $k} {
            return [lindex $row 1]
        }
    }
    error "model::model_read: the model bench printed no $key of period $k"
}

#----------------------------------------------------------------------
# main
#----------------------------------------------------------------------
proc model::main {} {
    variable here
    variable hold_start
    variable read_final
    variable vstep
    variable nsamp
    variable cycles
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VCM SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "model::main: $name is not set: run through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set root [file dirname $here]
    cd $dir
    set netlist [Read $::env(SIGNOFF_NETLIST)]
    set fields [dict create HEADER $::env(SIGNOFF_HEADER) NETLIST $::env(SIGNOFF_NETLIST) \
        ROOT $root PROBES [probes [scnet_caps $netlist]]]

    # 1. OTA and network
    set deck [file join $dir model_ota.cir]
    Write $deck [fill [Read [file join $here model_ota.cir]] $fields]
    set ota [log_values [ngspice $dir $deck] {out_cm_mv q_off_mv cs_ff cf_ff ct_ff cin_ff
        cpin_ff beta a_dc_db a_plateau_db ota_ugf_mhz}]
    if {abs([dict get $ota out_cm_mv]) > 20 || abs([dict get $ota q_off_mv]) > 1} {
        error "model::main: the hold fixture's operating point failed (outputs\
            [dict get $ota out_cm_mv] mV from vcm, q [dict get $ota q_off_mv] mV from href)"
    }

    # 2. whole stage
    set deck [file join $dir model_stage.cir]
    Write $deck [fill [Read [file join $here model_stage.cir]] [dict remove $fields PROBES]]
    set stage [log_values [ngspice $dir $deck] {vod_zero_v vod_mid_v vod_final_v vcm_v}]
    set rows [measure::read_table [file join $dir model_stage.txt] 2]
    set hold [window $rows $hold_start $read_final]
    set fig [step_figures $hold]

    # model parameters, each from the runs above
    set a0 [expr {10 ** ([dict get $ota a_plateau_db] / 20.0)}]
    set params [dict create \
        A0          $a0 \
        SR_V_PER_US [dict get $fig sr_v_per_us] \
        TAU_NS      [dict get $fig tau_ns] \
        VOS         [dict get $stage vod_zero_v] \
        VCM         $::env(SIGNOFF_VCM) \
        CS_PF       [expr {1e-3 * [dict get $ota cs_ff]}] \
        CF_PF       [expr {1e-3 * [dict get $ota cf_ff]}] \
        CT_PF       [expr {1e-3 * [dict get $ota ct_ff]}] \
        CP_PF       [expr {1e-3 * [dict get $ota cpin_ff]}] \
        VSTEP       $vstep]
    set beta_model [expr {[dict get $params CF_PF] / ([dict get $params CF_PF] + \
        [dict get $params CS_PF] + [dict get $params CT_PF] + [dict get $params CP_PF])}]

    # 3. the model: the same step and hold, then -0.4 V
    set hold_ns [expr {1e9 * ($read_final - $hold_start) + 5.0}]
    set out [icarus $dir [dict merge $params [list MODE 0 HOLD_NS $hold_ns]]]
    Write [file join $dir model_step.txt] $out
    set m_final [model_read $out read 6]
    set m_neg   [model_read $out read 7]
    set m_mid   [model_read $out mid 6]
    set err [expr {1e3 * ($m_final - [dict get $stage vod_final_v])}]
    set err_mid [expr {1e3 * ($m_mid - [dict get $stage vod_mid_v])}]
    set m_mid_neg [model_read $out mid 7]
    # the model's gain as the main bench reads the transistors': 965 ns into
    # the hold phases of the +0.4 V and -0.4 V steps
    set gain [expr {($m_mid - $m_mid_neg) / (2.0 * $vstep)}]
    set gain_settled [expr {($m_final - $m_neg) / (2.0 * $vstep)}]
    set wave {}
    foreach row [model_lines $out wave] {
        lappend wave [list [expr {1e-9 * [lindex $row 0]}] [lindex $row 1]]
    }
    set mfig [step_figures $wave]

    set out [icarus $dir [dict merge $params [list MODE 1 NSAMP $nsamp CYCLES $cycles]]]
    Write [file join $dir model_sine.txt] $out
    set samples {}
    foreach row [model_lines $out sample] {
        lappend samples [lindex $row 1]
    }
    if {[llength $samples] != $nsamp} {
        error "model::main: [llength $samples] sine samples, expected $nsamp"
    }
    set sfdr [sfdr $samples $cycles]

    set print [list \
        a_dc_db        [dict get $ota a_dc_db] \
        a_plateau_db   [dict get $ota a_plateau_db] \
        ota_ugf_mhz    [dict get $ota ota_ugf_mhz] \
        cs_ff          [dict get $ota cs_ff] \
        cf_ff          [dict get $ota cf_ff] \
        ct_ff          [dict get $ota ct_ff] \
        cpin_ff        [dict get $ota cpin_ff] \
        beta           [dict get $ota beta] \
        beta_model     $beta_model \
        loop_gain      [expr {$a0 * $beta_model}] \
        sr_v_per_us    [dict get $fig sr_v_per_us] \
        tau_ns         [dict get $fig tau_ns] \
        overshoot_pct  [dict get $fig overshoot_pct] \
        vos_mv         [expr {1e3 * [dict get $stage vod_zero_v]}] \
        tr_final_v     [dict get $stage vod_final_v] \
        tr_mid_v       [dict get $stage vod_mid_v] \
        model_final_v  $m_final \
        model_mid_v    $m_mid \
        model_neg_v    $m_neg \
        err_signed_mv  $err \
        err_mv         [expr {abs($err)}] \
        err_mid_mv     $err_mid \
        gain           $gain \
        gain_settled   $gain_settled \
        model_sr_v_per_us [dict get $mfig sr_v_per_us] \
        model_tau_ns   [dict get $mfig tau_ns] \
        sfdr_db        $sfdr]
    foreach {name value} $print {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
