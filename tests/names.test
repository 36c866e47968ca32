#----------------------------------------------------------------------
# names.test  schematic names for extracted transistors
#----------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::test

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set script [file join $here .. scripts names.tcl]
source $script

proc case {name} { names::read_lines [file join $::cases $name] }

# first word of each line that starts with X
proc instance_names {lines} {
    set found {}
    foreach line $lines {
        if {[string match X* $line]} { lappend found [lindex $line 0] }
    }
    return $found
}

# the script as make runs it: exit status
proc run_script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

#----------------------------------------------------------------------
# known answer
#----------------------------------------------------------------------
test names-1.0 {fingers, swapped channel ends, dummy and capacitor} -body {
    instance_names [names::rename [case names_schematic.spice] [case names_extracted.spice]]
} -result {XM1 X1 XM1_2 XM2 XMT X5}

test names-1.1 {sizes, nets and parasitics are kept} -body {
    set out [names::rename [case names_schematic.spice] [case names_extracted.spice]]
    list [lindex $out 2] [lindex $out end-1]
} -result {{XM1 tail a out vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0} {Cw0 out vss 1.5e-15}}

test names-1.2 {the model is part of the match} -body {
    set extracted [case names_extracted.spice]
    lset extracted 6 [string map {sg13_hv_nmos sg13_lv_nmos} [lindex $extracted 6]]
    names::rename [case names_schematic.spice] $extracted
} -returnCodes error -match glob -result {extracted X4 (sg13_lv_nmos *) has no schematic transistor}

#----------------------------------------------------------------------
# inputs that must fail
#----------------------------------------------------------------------
test names-2.0 {a schematic transistor missing from the layout} -body {
    set extracted [case names_extracted.spice]
    names::rename [case names_schematic.spice] [lreplace $extracted 5 5]
} -returnCodes error -result {schematic XM2 has no extracted transistor}

test names-2.1 {an extracted netlist without transistors} -body {
    names::rename [case names_schematic.spice] {{* nothing} {.subckt pair a} {.ends}}
} -returnCodes error -match glob -result {schematic * has no extracted transistor}

test names-2.2 {a missing file fails the script} -body {
    set out [file join [::tcltest::temporaryDirectory] names_out.spice]
    lindex [run_script [file join $cases names_schematic.spice] [file join $cases none.spice] $out] 0
} -result 1

test names-2.3 {wrong arguments fail the script} -body {
    lindex [run_script [file join $cases names_schematic.spice]] 0
} -result 2

::tcltest::cleanupTests
