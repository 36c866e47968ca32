#------------------------------------------------------------------------------
# names.tcl  Schematic names for the extracted core's transistors
#------------------------------------------------------------------------------
# Usage: tclsh scripts/names.tcl SCHEMATIC.spice EXTRACTED.spice OUT.spice
# Magic numbers the devices it extracts (X0, X1 ...), so a bench that reads a
# transistor's current or saturation margin by its schematic name finds
# nothing on the drawn core. Each extracted transistor takes the name of the
# schematic transistor of the same model, gate, bulk and channel nets; the
# second and later fingers of one device get _2, _3 ... Dummies (every
# terminal on one net) and all other lines stay as they are.

namespace eval names {}

# MOS lines of a subcircuit file: {name model drain gate source bulk}
proc names::transistors {lines} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} { continue }
        set model [lindex $words 5]
        if {![regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} { continue }
        lappend found [list [lindex $words 0] $model {*}[lrange $words 1 4]]
    }
    return $found
}

# key that ignores which channel end is the drain
proc names::key {model drain gate source bulk} {
    list $model $gate $bulk [lsort [list $drain $source]]
}

proc names::rename {schematic extracted} {
    set wanted {}
    foreach device [transistors $schematic] {
        lassign $device name model drain gate source bulk
        set k [key $model $drain $gate $source $bulk]
        if {[dict exists $wanted $k]} {
            error "schematic transistors [dict get $wanted $k] and $name share their nets"
        }
        dict set wanted $k $name
    }

    set used {}
    set out {}
    set renamed 0
    foreach line $extracted {
        set words [regexp -all -inline {\S+} $line]
        set device [transistors [list $line]]
        if {$device eq ""} {
            lappend out $line
            continue
        }
        lassign [lindex $device 0] name model drain gate source bulk
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            # a dummy: every terminal on one net, as in no schematic
            lappend out $line
            continue
        }
        set k [key $model $drain $gate $source $bulk]
        if {![dict exists $wanted $k]} {
            error "extracted $name ($model $drain $gate $source $bulk) has no schematic transistor"
        }
        set base [dict get $wanted $k]
        dict incr used $base
        set count [dict get $used $base]
        set new [expr {$count == 1 ? $base : "${base}_$count"}]
        lappend out [join [concat [list $new] [lrange $words 1 end]] " "]
        incr renamed
    }
    dict for {k name} $wanted {
        if {![dict exists $used $name]} { error "schematic $name has no extracted transistor" }
    }
    if {$renamed == 0} { error "no transistor in the extracted netlist" }
    return $out
}

proc names::read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    split $text \n
}

if {[info exists argv0] && [file tail $argv0] eq "names.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/names.tcl SCHEMATIC EXTRACTED OUT"
        exit 2
    }
    lassign $argv schematic extracted out
    if {[catch {
        set lines [names::rename [names::read_lines $schematic] [names::read_lines $extracted]]
    } message]} {
        puts stderr "names.tcl: $message"
        exit 1
    }
    set handle [open $out w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}
