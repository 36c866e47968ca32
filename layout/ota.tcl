#------------------------------------------------------------------------------
# ota.tcl  OTA core layout from the kit's device generators
#------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/ota.tcl            (writes build/layout/ota.gds, or $OTA_GDS)
#
# Devices stand in rows, flush right against the spines. Every source, drain
# and gate is brought up or down in Metal2 to a Metal3 track of its net in
# the channel between two rows; nets that reach more than one channel, and
# the ports, run on Metal4 spines at the right, and a net on two tracks of
# one channel is joined by a Metal4 jumper where its pins end. The QFG
# islands and their followers' nodes lie between quiet nets or vss shields.
# The capacitors sit right of the spines and join them in Metal5. NMOS rows
# sit in rings of substrate ties, PMOS rows in one N-well each with a ring
# of well ties.

set out [expr {[info exists env(OTA_GDS)] ? $env(OTA_GDS) : "build/layout/ota.gds"}]
file mkdir [file dirname $out]

drc off
snap internal
load ota -force
cellname rename ota ota

#==============================================================================
# Rules used by the drawing
#==============================================================================
set pitch     0.80     ;# Metal3 track pitch
set spine_dx  1.00     ;# Metal4 spine pitch
set dev_gap   1.00     ;# between devices in a row
set hv_gap    1.50     ;# between thick-oxide devices
set ring_w    0.50     ;# tie ring width
set ring_gap  1.00     ;# ring to devices
set chan_gap  0.70     ;# ring to first track

#==============================================================================
# Drawing primitives
#==============================================================================
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc cut {type x y {half 0.10}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# label position of a generated device's terminal
proc terminal {inst label} {
    select clear
    box -7um -7um -7um -7um
    findlabel $inst/$label
    lassign [box values] x y
    if {$x == -7 && $y == -7} { error "no terminal $label on $inst" }
    list $x $y
}

proc bbox {inst} {
    select cell $inst
    box values
}

#==============================================================================
# Rows
#==============================================================================
# A device line: instance type w l nf drain gate source [side]: the gate
# contacted on top (default) or at the bottom (bot), or every pin brought
# down (down, gate contacted at the bottom). w is per
# finger; strips alternate drain (even) and source (odd). Resistors: instance
# type w l top bottom. Every pin is recorded as {net x y up|down}.
set pins {}
set rhigh_insts {}

proc add_pin {net x y dir kind} {
    global pins
    lappend pins [list $net $x $y $dir $kind]
}

proc place_mos {inst type w l nf drain gate source x y {side top}} {
    set topc [expr {$side eq "top"}]
    # under 0.3 um the generator's dogbone contacts crowd its gate contact
    # (M1.b): such a gate is contacted by hand, 0.75 um above the channel
    set own_gate [expr {$w < 0.3}]
    set args [list w $w l $l nf $nf topc [expr {$topc && !$own_gate}] \
                  botc [expr {!$topc && !$own_gate}] conn_gates 1 viagate 0 guard 0]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $inst {*}$args
    set first [terminal $inst [expr {$nf == 1 ? "D" : "D0"}]]
    if {$nf == 1} {
        set step [expr {[lindex [terminal $inst S] 0] - [lindex $first 0]}]
    } else {
        set step [expr {$l + 0.38}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {[lindex $first 0] + $k * $step}]
        set sy [lindex $first 1]
        add_pin [expr {$k % 2 ? $source : $drain}] $sx $sy [expr {$side eq "down" ? "down" : "up"}] strip
        if {$w < 0.6} {
            # a narrow strip is under Metal1's least area: lengthen it away from the gate
            set ext [expr {$topc ? -0.45 : 0.45}]
            rect metal1 [expr {$sx - 0.08}] [expr {min($sy, $sy + $ext)}] \
                        [expr {$sx + 0.08}] [expr {max($sy, $sy + $ext)}]
        }
    }
    if {$own_gate} {
        # contacted above the channel, or below it (bot) so that the gate's
        # stub runs in the other channel from the drain's and source's
        set gx [expr {[lindex $first 0] + $step / 2.0}]
        set sy [lindex $first 1]
        set hl [expr {$l / 2.0}]
        if {$topc} {
            set gy [expr {$sy + 0.75}]
            rect poly [expr {$gx - $hl}] [expr {$sy + 0.2}] [expr {$gx + $hl}] [expr {$gy + 0.15}]
        } else {
            set gy [expr {$sy - 0.75}]
            rect poly [expr {$gx - $hl}] [expr {$gy - 0.15}] [expr {$gx + $hl}] [expr {$sy - 0.2}]
        }
        rect pc [expr {$gx - 0.08}] [expr {$gy - 0.08}] [expr {$gx + 0.08}] [expr {$gy + 0.08}]
        rect metal1 [expr {$gx - 0.105}] [expr {$gy - 0.22}] [expr {$gx + 0.105}] [expr {$gy + 0.22}]
        add_pin $gate $gx $gy [expr {$topc ? "up" : "down"}] pad
        return [lindex [bbox $inst] 2]
    }
    lassign [terminal $inst G] gx gy
    # the label may sit off the gate's centre line: take the centre between the first strips
    set gx [expr {[lindex $first 0] + $step / 2.0}]
    if {!$topc} {
        # a short gate leaves no room for the via beside the strips: move it down
        rect metal1 [expr {$gx - 0.16}] [expr {$gy - 0.61}] [expr {$gx + 0.16}] $gy
        set gy [expr {$gy - 0.45}]
    }
    add_pin $gate $gx $gy [expr {$topc ? "up" : "down"}] pad
    lindex [bbox $inst] 2
}

proc place_res {inst type w l top bottom x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $inst w $w l $l bar 0 guard 0 vias 0
    if {$type eq "rhigh"} {
        global rhigh_insts
        lappend rhigh_insts $inst
    }
    set t [terminal $inst R1]
    set b [terminal $inst R2]
    add_pin $top {*}$t up pad
    add_pin $bottom {*}$b down pad
    lindex [bbox $inst] 2
}

#==============================================================================
# Channel bookkeeping
#==============================================================================
# Tracks and spines run p side first, shared nets next, n side last, so the
# two halves of a differential pair never lie side by side. The QFG islands
# (q, h) and their restoring transconductors' nodes (la, t) carry picoamps
# over microseconds: a swinging neighbour moves their charge every period.
# They run in a middle block between quiet nets (supplies, href, biases,
# the power-on reset), and where no quiet net is at hand a Metal3 shield
# at vss (a track named shield*) or a Metal4 shield spine (sspine*) lies
# between them and anything else.
set p_side {x outp inp da ga sa}
set n_side {sb gb db inn outn y}
set island {qp hp lap tp tn lan hn qn}
set quiet  {href vbp ib t1 vdd vss}
# the followers' tail gate: a few nanoamps into a diode, so a step on a
# neighbour moves every tail's current; shielded from all but quiet nets
set tender {t2}

proc net_order {nets {near ""}} {
    global p_side n_side island quiet
    set keyed {}
    foreach net $nets {
        if {[set k [lsearch $p_side $net]] >= 0 || [string match r1_* $net] || [string match rla_* $net]} {
            set side 0
        } elseif {[set k [lsearch $n_side $net]] >= 0 || [string match r2_* $net] || [string match rlb_* $net]} {
            set side 4
        } elseif {[set k [lsearch $island $net]] >= 0} {
            set side 2
        } elseif {[set k [lsearch $quiet $net]] >= 0} {
            set side 3
        } else {
            set k 0
            set side 1
        }
        lappend keyed [list $side $k $net]
    }
    set sorted {}
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 [lsort -index 2 $keyed]]] {
        lappend sorted [lindex $item 2]
    }
    # interleave the quiet nets with the island's nets, then shield the rest
    set isl {}
    set qui {}
    set before {}
    set after {}
    foreach net $sorted {
        if {$net in $island} {
            lappend isl $net
        } elseif {$net in $quiet} {
            lappend qui $net
        } elseif {[llength $isl] == 0 && [llength $qui] == 0} {
            lappend before $net
        } else {
            lappend after $net
        }
    }
    set mid {}
    foreach net $isl {
        if {[llength $qui]} {
            lappend mid [lindex $qui 0]
            set qui [lrange $qui 1 end]
        }
        lappend mid $net
    }
    if {[llength $qui]} {
        lappend mid [lindex $qui 0]
        set qui [lrange $qui 1 end]
    }
    # in a channel the middle block lies nearest the row its pins come from
    # (near: below for the lower tracks, above for the upper), so their
    # Metal2 stubs run short beside their devices' other stubs
    switch -- $near {
        below   { return [concat $mid $qui $before $after] }
        above   { return [concat $before $after $qui $mid] }
        default { return [concat $before $mid $qui $after] }
    }
}

# a shield between an island or tender net and any neighbour but a quiet net
# or a shield
proc needs_shield {a b} {
    global island quiet tender
    if {$a eq "" || $b eq ""} { return 0 }
    if {!($a in $island || $b in $island || $a in $tender || $b in $tender)} { return 0 }
    foreach n [list $a $b] {
        if {$n in $quiet || [string match shield* $n] || [string match sspine* $n]} { return 0 }
    }
    return 1
}

proc shielded {nets prefix} {
    set out {}
    set prev ""
    set k 0
    foreach net $nets {
        if {[needs_shield $prev $net]} { lappend out $prefix[incr k] }
        lappend out $net
        set prev $net
    }
    return $out
}

# Channel k lies below row k; a pin going up from row k lands in channel k+1.
proc row_nets {lines} {
    set up {}
    set down {}
    foreach line $lines {
        lassign $line kind
        switch $kind {
            mos {
                lassign $line - inst type w l nf drain gate source side
                if {$side eq ""} { set side top }
                lappend [expr {$side eq "down" ? "down" : "up"}] $drain $source
                lappend [expr {$side eq "top" ? "up" : "down"}] $gate
            }
            res {
                lassign $line - inst type w l top bottom
                lappend up $top
                lappend down $bottom
            }
        }
    }
    list [lsort -unique $up] [lsort -unique $down]
}

#==============================================================================
# Placement
#==============================================================================
# A row: {kind name lines}, kind nmos, nmos_hv, pmos, pmos_hv or res. Rows
# are drawn bottom up; channel k below row k, channel N above the last.
proc tie_net {kind} {
    expr {[string match nmos* $kind] ? "vss" : ([string match pmos* $kind] ? "vdd" : "")}
}

proc draw_rows {rows} {
    global pins pitch dev_gap hv_gap ring_w ring_gap chan_gap track chan_y row_of shields
    set count [llength $rows]
    set shields {}
    set nshield 0

    # nets of every channel: the lower tracks take the row below, the upper
    # tracks the row above, so no two stubs overlap in a channel
    for {set c 0} {$c <= $count} {incr c} {
        set lo($c) {}
        set hi($c) {}
    }
    set r 0
    foreach row $rows {
        lassign $row kind name lines
        lassign [row_nets $lines] up down
        set tie [tie_net $kind]
        if {$tie ne ""} { lappend up $tie }
        set lo([expr {$r + 1}]) [net_order [lsort -unique $up] below]
        set hi($r) [net_order [lsort -unique $down] above]
        incr r
    }

    set y 0.0
    set width 0.0
    for {set c 0} {$c <= $count} {incr c} {
        # channel c
        set base [expr {$y + $chan_gap}]
        set i 0
        set prev ""
        foreach side {lo hi} {
            foreach net [set ${side}($c)] {
                if {[needs_shield $prev $net]} {
                    set sname shield[incr nshield]
                    set track($c,$sname,sh) [expr {$base + $i * $pitch}]
                    lappend shields [list $c $sname]
                    incr i
                }
                set track($c,$net,$side) [expr {$base + $i * $pitch}]
                set prev $net
                incr i
            }
        }
        set names {}
        foreach k [lsort [array names track $c,*]] {
            lappend names [list $track($k) [lindex [split $k ,] 1]]
        }
        puts "ota.tcl: channel $c: [join [lmap item [lsort -real -index 0 $names] {lindex $item 1}]]"
        set chan_y($c) [list $y [expr {$base + max(0, $i - 1) * $pitch + $chan_gap}]]
        set y [lindex $chan_y($c) 1]
        if {$c == $count} { break }

        # row c
        lassign [lindex $rows $c] kind name lines
        set tie [tie_net $kind]
        set gap [expr {[string match *_hv $kind] ? $hv_gap : $dev_gap}]
        set inset [expr {$tie eq "" ? 0.5 : $ring_w + $ring_gap}]
        set x0 [expr {$inset + 1.0}]
        set yd [expr {$y + $inset}]
        set x $x0
        set top $yd
        set first [llength $pins]
        foreach line $lines {
            switch [lindex $line 0] {
                mos {
                    lassign $line - inst type w l nf drain gate source side
                    if {$side eq ""} { set side top }
                    set right [place_mos $inst $type $w $l $nf $drain $gate $source $x $yd $side]
                }
                res {
                    lassign $line - inst type w l rtop rbottom
                    set right [place_res $inst $type $w $l $rtop $rbottom $x $yd]
                }
            }
            set top [expr {max($top, [lindex [bbox $inst] 3])}]
            set x [expr {$right + $gap}]
        }
        for {set p $first} {$p < [llength $pins]} {incr p} { set row_of($p) $c }
        set right [expr {$x - $gap}]
        set ytop [expr {$top + $inset}]

        # ties around the row
        if {$tie ne ""} {
            draw_ring $kind [expr {$x0 - $inset}] $y [expr {$right + $inset}] $ytop
            set p [llength $pins]
            add_pin $tie [expr {$x0 - $inset + $ring_w / 2}] [expr {$ytop - $ring_w / 2}] up pad
            set row_of($p) $c
        }
        set width [expr {max($width, $right + $inset)}]
        set row_span($c) [list [expr {$x0 - $inset}] $y [expr {$right + $inset}] $ytop]
        set y $ytop
    }

    # every row flush right, against the spines: the nets that stay in one
    # channel (the QFG followers' nodes) run short
    for {set c 0} {$c < $count} {incr c} {
        lassign $row_span($c) xa ya xb yb
        set delta [expr {round(($width - $xb) / 0.01) * 0.01}]
        if {$delta < 0.01} { continue }
        select clear
        box [expr {$xa - 0.6}]um [expr {$ya - 0.45}]um [expr {$xb + 0.6}]um [expr {$yb + 0.45}]um
        select area
        move e ${delta}um
        # the area selection takes paint and labels; the devices one by one
        foreach line [lindex $rows $c 2] {
            select clear
            select cell [lindex $line 1]
            move e ${delta}um
        }
        select clear
        puts "ota.tcl: row $c moved [format %.2f $delta] um ([format %.2f $xa] to [format %.2f $xb], y [format %.2f $ya] to [format %.2f $yb])"
        select clear
        for {set p 0} {$p < [llength $pins]} {incr p} {
            if {$row_of($p) != $c} { continue }
            set pin [lindex $pins $p]
            lset pins $p 1 [expr {[lindex $pin 1] + $delta}]
        }
    }
    return $width
}

# substrate ties (NMOS) or well ties in an N-well (PMOS), one ring
proc draw_ring {kind x0 y0 x1 y1} {
    global ring_w
    if {[string match pmos* $kind]} {
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
        set diff nsd
        set tie nsc
    } else {
        set diff psd
        set tie psc
    }
    set w $ring_w
    foreach {layer d} [list $diff 0.0 $tie 0.08 metal1 0.0] {
        set a [expr {$x0 + $d}]
        set b [expr {$y0 + $d}]
        set c [expr {$x1 - $d}]
        set e [expr {$y1 - $d}]
        set v [expr {$w - 2 * $d}]
        rect $layer $a $b $c [expr {$b + $v}]
        rect $layer $a [expr {$e - $v}] $c $e
        rect $layer $a $b [expr {$a + $v}] $e
        rect $layer [expr {$c - $v}] $b $c $e
    }
}

#==============================================================================
# Wiring
#==============================================================================
# Each pin goes in Metal2 to its net's track; tracks run to the net's spine.
proc draw_wiring {spine_x0 spine_nets jumpers} {
    global pins track row_of spine_dx spine spine_y shields sspines
    set vss_tracks {}
    set p 0
    foreach pin $pins {
        lassign $pin net x y dir kind
        if {$dir eq "up"} {
            set key [expr {$row_of($p) + 1}],$net,lo
        } else {
            set key $row_of($p),$net,hi
        }
        incr p
        set ty $track($key)
        if {$kind eq "pad"} {
            # narrow across, long along: the pad sits 0.44 um from the strips of an l = 0.5 um gate
            rect metal1 [expr {$x - 0.105}] [expr {$y - 0.18}] [expr {$x + 0.105}] [expr {$y + 0.18}]
            rect metal2 [expr {$x - 0.105}] [expr {$y - 0.16}] [expr {$x + 0.105}] [expr {$y + 0.16}]
            cut via1 $x $y
        }
        set ya [expr {min($y, $ty) - 0.15}]
        set yb [expr {max($y, $ty) + 0.15}]
        if {$dir eq "up"} { set ya [expr {$y - 0.10}] } else { set yb [expr {$y + 0.10}] }
        rect metal2 [expr {$x - 0.10}] $ya [expr {$x + 0.10}] $yb
        cut via2 $x $ty
        lappend xs($key) $x
    }

    # spines, and the shield spines between them
    set j 0
    set sspines {}
    foreach net $spine_nets {
        set sx [expr {$spine_x0 + $j * $spine_dx}]
        if {[string match sspine* $net]} {
            lappend sspines [list $net $sx [lindex $spine_nets [expr {$j - 1}]] [lindex $spine_nets [expr {$j + 1}]]]
        } else {
            set spine($net) $sx
        }
        incr j
    }
    # jumpers: both tracks run on to the net's last pin, or a little past it
    # where another jumper stands
    set taken {}
    foreach key [lsort [array names xs]] {
        lassign [split $key ,] c net side
        if {$net ni $jumpers || $side ne "lo"} { continue }
        set other $c,$net,hi
        set jx [tcl::mathfunc::max {*}$xs($key) {*}$xs($other)]
        while {[lsearch -real -sorted [lsort -real $taken] $jx] >= 0 ||
               [llength [lmap u $taken {expr {abs($u - $jx) < 0.8 ? 1 : [continue]}}]]} {
            set jx [expr {$jx + 0.8}]
        }
        if {$jx > $spine_x0 - 1.0} { error "jumper of $net at $jx reaches the spines" }
        lappend taken $jx
        lappend xs($key) $jx
        lappend xs($other) $jx
        set ya $track($key)
        set yb $track($other)
        cut via3 $jx $ya
        cut via3 $jx $yb
        rect metal4 [expr {$jx - 0.15}] [expr {min($ya, $yb) - 0.25}] [expr {$jx + 0.15}] [expr {max($ya, $yb) + 0.25}]
    }
    foreach key [array names xs] {
        lassign [split $key ,] c net side
        set ty $track($key)
        set xa [tcl::mathfunc::min {*}$xs($key)]
        set xb [tcl::mathfunc::max {*}$xs($key)]
        if {[info exists spine($net)]} {
            set xb $spine($net)
            cut via3 $xb $ty
            lappend spine_y($net) $ty
        }
        set span($c,$ty) [list $xa $xb]
        rect metal3 [expr {$xa - 0.17}] [expr {$ty - 0.12}] [expr {$xb + 0.17}] [expr {$ty + 0.12}]
    }

    # Metal3 shields at vss: over their neighbours' length, on to the vss spine
    global pitch
    foreach sh $shields {
        lassign $sh c name
        set ty $track($c,$name,sh)
        set xa $spine(vss)
        set xb $spine(vss)
        foreach dy [list -$pitch $pitch] {
            foreach k [array names span $c,*] {
                lassign [split $k ,] - y
                if {abs($y - ($ty + $dy)) < 0.01} {
                    lassign $span($k) a b
                    set xa [expr {min($xa, $a)}]
                    set xb [expr {max($xb, $b)}]
                }
            }
        }
        rect metal3 [expr {$xa - 0.17}] [expr {$ty - 0.12}] [expr {$xb + 0.17}] [expr {$ty + 0.12}]
        cut via3 $spine(vss) $ty
        lappend spine_y(vss) $ty
        set span($c,$ty) [list $xa $xb]
        lappend vss_tracks [list $ty $xa $xb]
    }
    foreach key [array names xs] {
        lassign [split $key ,] c net side
        if {$net eq "vss"} {
            lappend vss_tracks [list $track($key) {*}$span($c,$track($key))]
        }
    }
    global vss_rails
    set vss_rails $vss_tracks
}

# Metal4 shield spines, tied to every vss track that passes them; they reach
# at least one
proc draw_shield_spines {} {
    global sspines spine spine_y vss_rails
    foreach ss $sspines {
        lassign $ss name sx left right
        set ys {}
        foreach n [list $left $right] {
            if {[info exists spine_y($n)]} { lappend ys {*}$spine_y($n) }
        }
        set ya [tcl::mathfunc::min {*}$ys]
        set yb [tcl::mathfunc::max {*}$ys]
        set taps {}
        set nearest {}
        foreach rail $vss_rails {
            lassign $rail ty xa xb
            if {$xa > $sx || $xb < $sx} { continue }
            lappend nearest [list [expr {$ty < $ya ? $ya - $ty : ($ty > $yb ? $ty - $yb : 0)}] $ty]
        }
        if {![llength $nearest]} { error "shield spine $name crosses no vss track" }
        foreach item $nearest {
            lassign $item d ty
            if {$d == 0} { lappend taps $ty }
        }
        if {![llength $taps]} { lappend taps [lindex [lsort -real -index 0 $nearest] 0 1] }
        set ya [tcl::mathfunc::min $ya {*}$taps]
        set yb [tcl::mathfunc::max $yb {*}$taps]
        rect metal4 [expr {$sx - 0.15}] [expr {$ya - 0.25}] [expr {$sx + 0.15}] [expr {$yb + 0.25}]
        foreach ty $taps { cut via3 $sx $ty }
    }
}

# MIM capacitors side by side right of the spines, above their Metal5 bands.
# A capacitor further right takes lower bands, so no band crosses a drop.
proc draw_caps {caps x0 yband} {
    global spine spine_y
    set band 3.0
    set nb [expr {2 * [llength $caps]}]
    set ycap [expr {$yband + $nb * $band + 2.0}]
    set x $x0
    set k 0
    foreach cap $caps {
        lassign $cap inst w l top bottom
        box ${x}um ${ycap}um ${x}um ${ycap}um
        magic::gencell sg13g2::cap_cmim $inst w $w l $l
        lassign [bbox $inst] cx0 cy0 cx1 cy1
        set yt [expr {$yband + ($nb - 1 - 2 * $k) * $band}]
        set yb [expr {$yt - $band}]

        # top plate: TopMetal1 down past the capacitor, TopVia1 to the band
        lassign [terminal $inst C1] tx ty
        rect metal6 [expr {$tx - 0.9}] [expr {$yt - 0.9}] [expr {$tx + 0.9}] $ty
        cut via5 $tx $yt 0.32
        rect metal5 [expr {$tx - 0.45}] [expr {$yt - 0.45}] [expr {$tx + 0.45}] [expr {$yt + 0.45}]
        band_line $top $tx $yt

        # bottom plate: its tab down in Metal5 to the band
        lassign [terminal $inst C2] bx by
        rect metal5 [expr {$bx - 0.3}] [expr {$yb - 0.3}] [expr {$bx + 0.3}] $by
        band_line $bottom $bx $yb

        set x [expr {$cx1 + 4.0}]
        incr k
    }
    return $x
}

proc band_line {net x y} {
    global spine spine_y
    set xs $spine($net)
    rect metal5 [expr {$xs - 0.3}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    cut via4 $xs $y
    lappend spine_y($net) $y
}

# Metal4 spines; ports labelled on them
proc draw_spines {ports} {
    global spine spine_y
    foreach net [array names spine] {
        if {![info exists spine_y($net)]} { error "spine $net reaches nothing" }
        set xs $spine($net)
        set ya [tcl::mathfunc::min {*}$spine_y($net)]
        set yb [tcl::mathfunc::max {*}$spine_y($net)]
        rect metal4 [expr {$xs - 0.15}] [expr {$ya - 0.25}] [expr {$xs + 0.15}] [expr {$yb + 0.25}]
    }
    set i 1
    foreach net $ports {
        set xs $spine($net)
        set yb [tcl::mathfunc::max {*}$spine_y($net)]
        box [expr {$xs - 0.15}]um [expr {$yb}]um [expr {$xs + 0.15}]um [expr {$yb + 0.25}]um
        label $net FreeSans 0.2 0 0 0 c metal4
        select area label
        port make $i
        incr i
    }
}

# segments of a resistor in series, joined alternately at the bottom and the
# top; returns one line per segment
proc series {name type w l count from to} {
    set lines {}
    set a $from
    for {set k 1} {$k <= $count} {incr k} {
        set b [expr {$k == $count ? $to : "${name}_j$k"}]
        if {$k % 2} {
            lappend lines [list res ${name}_$k $type $w $l $a $b]
        } else {
            lappend lines [list res ${name}_$k $type $w $l $b $a]
        }
        set a $b
    }
    return $lines
}

# two series resistors, segments interleaved
proc interleave {first second} {
    set lines {}
    foreach a $first b $second {
        if {$a ne ""} { lappend lines $a }
        if {$b ne ""} { lappend lines $b }
    }
    return $lines
}

#==============================================================================
# The core
#==============================================================================
# Input pair (M1, M2) and FVF followers (M1A, M1B) share one common-centroid
# row, two units each, dummies at both ends.
set pair_row {
    {mos dum1 sg13_lv_nmos 2.5 0.5 1 vss vss vss}
    {mos m1b1 sg13_lv_nmos 2.5 0.5 1 db  inp sb}
    {mos m2_1 sg13_lv_nmos 2.5 0.5 1 y   inn sb}
    {mos m1_1 sg13_lv_nmos 2.5 0.5 1 x   inp sa}
    {mos m1a1 sg13_lv_nmos 2.5 0.5 1 da  inn sa}
    {mos m1a2 sg13_lv_nmos 2.5 0.5 1 da  inn sa}
    {mos m1_2 sg13_lv_nmos 2.5 0.5 1 x   inp sa}
    {mos m2_2 sg13_lv_nmos 2.5 0.5 1 y   inn sb}
    {mos m1b2 sg13_lv_nmos 2.5 0.5 1 db  inp sb}
    {mos dum2 sg13_lv_nmos 2.5 0.5 1 vss vss vss}
}

# mirrors, FVF shunts, switches
set nmos_row {
    {mos mref sg13_lv_nmos 4   4    2 ib   ib   vss}
    {mos mnb  sg13_lv_nmos 4   4    4 vbp  ib   vss}
    {mos mla  sg13_lv_nmos 4   4    2 ga   ib   vss}
    {mos mlb  sg13_lv_nmos 4   4    2 gb   ib   vss}
    {mos m2a  sg13_lv_nmos 5   0.5  2 sa   ga   vss}
    {mos m2b  sg13_lv_nmos 5   0.5  2 sb   gb   vss}
    {mos mshn sg13_lv_nmos 1   0.13 1 x    sh   y    bot}
    {mos mipn sg13_lv_nmos 0.3 0.13 1 porb por  vss  bot}
    {mos mpnp sg13_lv_nmos 0.15 0.5  1 qp  por  hp}
    {mos mpnn sg13_lv_nmos 0.15 0.5  1 qn  por  hn}
    {mos mrnp sg13_lv_nmos 0.15 0.5  1 hp  por  href}
    {mos mrnn sg13_lv_nmos 0.15 0.5  1 hn  por  href}
    {mos mdp  sg13_lv_nmos 2   0.5  1 hp   vss  hp}
    {mos mdn  sg13_lv_nmos 2   0.5  1 hn   vss  hn}
}

# thick-oxide NMOS: common-mode amplifier load and sinks at the far end,
# QFG sinks and their restoring transconductors
set nmos_hv_row {
    {mos mel1 sg13_hv_nmos 2   1    9 ed   ed   vss}
    {mos mel2 sg13_hv_nmos 2   1    9 ncm  ed   vss}
    {mos mcp  sg13_hv_nmos 2   1    1 outp ncm  vss}
    {mos mcn  sg13_hv_nmos 2   1    1 outn ncm  vss}
    {mos mt1  sg13_hv_nmos 0.3 10   1 t1   href vss}
    {mos mt4  sg13_hv_nmos 3   1    1 t2   t2   vss}
    {mos mhd  sg13_hv_nmos 4   1    1 href href vss}
    {mos mqp  sg13_hv_nmos 1.2 2    1 outp qp   vss}
    {mos mqn  sg13_hv_nmos 1.2 2    1 outn qn   vss}
    {mos mtp  sg13_hv_nmos 0.45 8   1 tp   t2   vss}
    {mos mtn  sg13_hv_nmos 0.45 8   1 tn   t2   vss}
    {mos mgbp sg13_hv_nmos 1   4    1 hp   hp   tp}
    {mos mgap sg13_hv_nmos 1   4    1 lap  href tp}
    {mos mgan sg13_hv_nmos 1   4    1 lan  href tn}
    {mos mgbn sg13_hv_nmos 1   4    1 hn   hn   tn}
}

# PMOS: reference, FVF sources, loads, output devices, amplifier
set pmos_row {
    {mos mpref sg13_lv_pmos 4   1    2 vbp  vbp  vdd}
    {mos mpa   sg13_lv_pmos 4   1    3 da   vbp  vdd}
    {mos mpb   sg13_lv_pmos 4   1    3 db   vbp  vdd}
    {mos m6    sg13_lv_pmos 5   1    4 x    z    vdd}
    {mos m7    sg13_lv_pmos 5   1    4 y    z    vdd}
    {mos m5    sg13_lv_pmos 2.6 2    1 outp x    vdd}
    {mos m8    sg13_lv_pmos 2.6 2    1 outn y    vdd}
    {mos mhp   sg13_lv_pmos 1.6 1    1 href vbp  vdd}
    {mos met   sg13_lv_pmos 3.2 1    1 et   vbp  vdd}
    {mos me1   sg13_lv_pmos 4   1    1 ed   cmfb et}
    {mos me2   sg13_lv_pmos 4   1    1 ncm  ib   et}
    {mos mipp  sg13_lv_pmos 0.3 0.13 1 porb por  vdd  bot}
    {mos mwk   sg13_lv_pmos 0.6 4    1 wk   vbp  vdd}
    {mos mshp  sg13_lv_pmos 2   0.13 1 x    shb  y    bot}
    {mos mswp  sg13_lv_pmos 0.15 0.5 1 qp   shb  hp   bot}
    {mos mswn  sg13_lv_pmos 0.15 0.5 1 qn   shb  hn   bot}
    {mos mppp  sg13_lv_pmos 0.15 0.5  1 qp  porb hp}
    {mos mppn  sg13_lv_pmos 0.15 0.5  1 qn  porb hn}
    {mos mrpp  sg13_lv_pmos 0.15 0.5  1 hp  porb href}
    {mos mrpn  sg13_lv_pmos 0.15 0.5  1 hn  porb href}
}

# thick-oxide PMOS: transconductor loads and outputs, tail current mirror
# every pin down to the channel it shares with the row below, so that the
# mirror gates (la) stay within one channel: a few fF on them
set pmos_hv_row {
    {mos mt2  sg13_hv_pmos 0.3 1    1 t1   t1   vdd  down}
    {mos mt3  sg13_hv_pmos 0.3 2.5  1 t2   t1   vdd  down}
    {mos mws  sg13_hv_pmos 0.3 1    1 t2   porb wk   down}
    {mos mpup sg13_hv_pmos 0.3 1    1 hp   lap  vdd  down}
    {mos mlap sg13_hv_pmos 0.3 1    1 lap  lap  vdd  down}
    {mos mlan sg13_hv_pmos 0.3 1    1 lan  lan  vdd  down}
    {mos mpun sg13_hv_pmos 0.3 1    1 hn   lan  vdd  down}
}

# LCMFB resistors interdigitated, level shifts interdigitated, zero resistor
set res_row [concat \
    [interleave [series r1 rppd 0.5 32.64 10 x z] [series r2 rppd 0.5 32.64 10 y z]] \
    [interleave [series rla rppd 0.5 45 6 da ga] [series rlb rppd 0.5 45 6 db gb]] \
    [series rz rhigh 0.5 61.6 2 ncm cz]]

set rows [list \
    [list nmos    pair   $pair_row] \
    [list nmos    mirror $nmos_row] \
    [list pmos    load   $pmos_row] \
    [list nmos_hv qfg    $nmos_hv_row] \
    [list pmos_hv qfgp   $pmos_hv_row] \
    [list res     res    $res_row]]

# QFG capacitors side by side, then the rest
set caps {
    {cqp 14.1 14.1 x  qp}
    {cqn 14.1 14.1 y  qn}
    {cap 12.5 12.5 qp vss}
    {can 12.5 12.5 qn vss}
    {chp 11.5 11.5 hp vss}
    {chn 11.5 11.5 hn vss}
    {cla 8.2  8.2  da ga}
    {clb 8.2  8.2  db gb}
    {ci1 23.1 23.1 cz vss}
}

set ports {inp inn outp outn cmfb ib por sh shb vdd vss}

#==============================================================================
# Drawing
#==============================================================================
proc main {} {
    global rows caps ports pins row_of spine_dx out
    set width [draw_rows $rows]

    # a spine for each port, capacitor net and net of more than one track
    set p 0
    foreach pin $pins {
        lassign $pin net x y dir
        if {$dir eq "up"} {
            lappend tracks($net) [expr {$row_of($p) + 1}]lo
        } else {
            lappend tracks($net) $row_of($p)hi
        }
        incr p
    }
    # a net on two tracks of one channel, reaching no port and no capacitor,
    # is joined where its pins end instead (a Metal4 jumper)
    set cap_nets {}
    foreach cap $caps { lappend cap_nets {*}[lrange $cap 3 4] }
    set spine_nets {}
    set jumpers {}
    foreach net [lsort [array names tracks]] {
        set used [lsort -unique $tracks($net)]
        if {[llength $used] == 2 && [string trimright [lindex $used 0] hilo] eq [string trimright [lindex $used 1] hilo]
            && $net ni $ports && $net ni $cap_nets} {
            lappend jumpers $net
        } elseif {[llength $used] > 1 || $net in $ports} {
            lappend spine_nets $net
        }
    }
    foreach net $cap_nets {
        if {$net ni $spine_nets} { lappend spine_nets $net }
    }
    # vss last, so every vss track passes every shield spine
    set spine_nets [lsearch -all -inline -not -exact [net_order $spine_nets] vss]
    # the island's block first, nearest the rows: its tracks run short
    global island quiet
    set head {}
    set tail {}
    foreach net $spine_nets {
        if {$net in $island || $net in $quiet} { lappend head $net } else { lappend tail $net }
    }
    set spine_nets [concat [shielded [concat $head $tail] sspine] vss]
    puts "ota.tcl: spines $spine_nets"
    foreach net $ports {
        if {$net ni $spine_nets} { error "port $net has no device" }
    }

    set spine_x0 [expr {$width + 2.0}]
    draw_wiring $spine_x0 $spine_nets $jumpers
    draw_caps $caps [expr {$spine_x0 + [llength $spine_nets] * $spine_dx + 3.0}] 2.0
    draw_spines $ports
    draw_shield_spines

    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    foreach {why boxes} [drc listall why] {
        puts "ota.tcl: Magic DRC $why: [llength $boxes] at [lindex $boxes 0]"
    }
    gds write $out

    # rhigh areas for the marker script: Magic writes no nSD over them
    global rhigh_insts
    set file [open $out.rhigh w]
    foreach inst $rhigh_insts { puts $file [bbox $inst] }
    close $file
    puts "ota.tcl: wrote $out, Magic DRC count $errors"
}

if {[catch main message]} {
    puts "ota.tcl: $message"
    exit 1
}
quit -noprompt
