#----------------------------------------------------------------------
# all.tcl  runs every *.test under tests/
#----------------------------------------------------------------------
# one tclsh per file; no summary or a bad exit counts one failure

set here [file dirname [file normalize [info script]]]

# *.test files, depth first, sorted
proc test_files {dir} {
    set found [lsort [glob -nocomplain -types f -directory $dir *.test]]
    foreach sub [lsort [glob -nocomplain -types d -directory $dir *]] {
        lappend found {*}[test_files $sub]
    }
    return $found
}

set passed 0
set failed 0
set tclsh [info nameofexecutable]

foreach path [test_files $here] {
    set name [string range $path [string length $here/] end]
    puts "---- $name"
    flush stdout
    set status 0
    if {[catch {exec $tclsh $path </dev/null 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
            append output "\nall.tcl: could not run $name: [dict get $options -errorinfo]"
        }
    }
    puts $output
    set summary [regexp -inline -line \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
        $output]
    if {[llength $summary] == 0} {
        puts "all.tcl: $name ended without a summary (exit status $status)"
        incr failed
        continue
    }
    lassign $summary -> total file_passed skipped file_failed
    incr passed $file_passed
    incr failed $file_failed
    if {$status != 0 && $file_failed == 0} {
        puts "all.tcl: $name exited with status $status"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
