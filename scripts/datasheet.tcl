#----------------------------------------------------------------------
# datasheet.tcl  Datasheet tables from sign-off run output
#----------------------------------------------------------------------
# Fills the generated blocks of the datasheet, each between
# "<!-- generated: NAME -->" and "<!-- end: NAME -->", from a sign-off
# run's folders and the configurations' limits. Text outside the blocks
# is kept. Errors start with "datasheet::NAME:".
#
#   tclsh scripts/datasheet.tcl ?-signoff DIR? ?-drift DIR? ?-commit C? DATASHEET

package require Tcl 8.6
package require csv
package require json

namespace eval datasheet {
    variable tool   scripts/datasheet.tcl
    variable config signoff/jamsa.toml
    variable core   signoff/ota.toml
    variable depth  300
    variable shown  {}
}

#======================================================================
# TOML subset of the configurations
#======================================================================
# Tables, arrays of tables, key = value with strings, numbers, booleans,
# arrays (over several lines too) and inline tables. Anything else fails.

# one value from text at index; returns {value next}; numbers keep their
# written form
proc datasheet::toml_value {text index} {
    set index [toml_space $text $index]
    set c [string index $text $index]
    if {$c eq "\""} {
        set value ""
        incr index
        while 1 {
            if {$index >= [string length $text]} {
                error "unterminated string"
            }
            set c [string index $text $index]
            if {$c eq "\""} {
                return [list $value [expr {$index + 1}]]
            }
            if {$c eq "\\"} {
                incr index
                set e [string index $text $index]
                switch -- $e {
                    n {append value "\n"}
                    t {append value "\t"}
                    "\"" - "\\" {append value $e}
                    default {error "escape \\$e"}
                }
            } else {
                append value $c
            }
            incr index
        }
    }
    if {$c eq "\["} {
        set items {}
        incr index
        while 1 {
            set index [toml_space $text $index]
            if {[string index $text $index] eq "\]"} {
                return [list $items [expr {$index + 1}]]
            }
            lassign [toml_value $text $index] item index
            lappend items $item
            set index [toml_space $text $index]
            set c [string index $text $index]
            if {$c eq ","} {
                incr index
            } elseif {$c ne "\]"} {
                error "array: '$c' after an item"
            }
        }
    }
    if {$c eq "\{"} {
        set table [dict create]
        incr index
        while 1 {
            set index [toml_space $text $index]
            if {[string index $text $index] eq "\}"} {
                return [list $table [expr {$index + 1}]]
            }
            if {![regexp -start $index -indices {\A[A-Za-z0-9_-]+} $text range]} {
                error "inline table: no key at '[string range $text $index end]'"
            }
            set key [string range $text {*}$range]
            set index [toml_space $text [expr {[lindex $range 1] + 1}]]
            if {[string index $text $index] ne "="} {
                error "inline table: no '=' after $key"
            }
            lassign [toml_value $text [expr {$index + 1}]] item index
            dict set table $key $item
            set index [toml_space $text $index]
            set c [string index $text $index]
            if {$c eq ","} {
                incr index
            } elseif {$c ne "\}"} {
                error "inline table: '$c' after $key"
            }
        }
    }
    set rest [string range $text $index end]
    if {[regexp {\A(true|false)} $rest -> word]} {
        return [list $word [expr {$index + [string length $word]}]]
    }
    if {[regexp {\A[-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9]+)?} $rest number]} {
        return [list $number [expr {$index + [string length $number]}]]
    }
    error "no value at '[string range $rest 0 20]'"
}

proc datasheet::toml_space {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# text of a line less its comment
proc datasheet::toml_strip {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set c [string index $line $i]
        if {$c eq "\\" && $quoted} {
            incr i
        } elseif {$c eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$c eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# {keys DICT tables {NAME DICT} arrays {NAME {DICT ...}}}
proc datasheet::read_toml {path} {
    if {[catch {open $path} f]} {
        error "datasheet::read_toml: $f"
    }
    set lines [split [read $f] "\n"]
    close $f
    set doc [dict create keys {} tables {} arrays {}]
    set where keys
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [toml_strip $line]]
        if {$pending ne ""} {
            set text "$pending $text"
        }
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]$} $text -> name]} {
            set entries [expr {[dict exists $doc arrays $name] ?
                [dict get $doc arrays $name] : {}}]
            lappend entries {}
            dict set doc arrays $name $entries
            set where [list arrays $name]
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.-]+)\]$} $text -> name]} {
            dict set doc tables $name {}
            set where [list tables $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $text -> key value]} {
            error "datasheet::read_toml: $path:$number: not a key = value line: $line"
        }
        if {[catch {toml_value $value 0} parsed]} {
            # an array or inline table may go on over the next lines
            if {[regexp {^[\[\{]} $value]} {
                set pending $text
                continue
            }
            error "datasheet::read_toml: $path:$number: $parsed"
        }
        set pending ""
        lassign $parsed item next
        if {[string trim [string range $value $next end]] ne ""} {
            error "datasheet::read_toml: $path:$number: text after the value: $line"
        }
        switch -- [lindex $where 0] {
            keys {
                dict set doc keys $key $item
            }
            tables {
                dict set doc tables [lindex $where 1] $key $item
            }
            arrays {
                set name [lindex $where 1]
                set entries [dict get $doc arrays $name]
                set last [lindex $entries end]
                dict set last $key $item
                lset entries end $last
                dict set doc arrays $name $entries
            }
        }
    }
    if {$pending ne ""} {
        error "datasheet::read_toml: $path: unterminated value: $pending"
    }
    return $doc
}

# the configuration with its included files: corners, rows (each with
# its source file), libraries and cells
proc datasheet::read_config {path} {
    set doc [read_toml $path]
    set files [list $path]
    set limits ""
    if {[dict exists $doc keys include]} {
        set limits [dict get $doc keys include]
        lappend files $limits
        set included [read_toml $limits]
    } else {
        set included {keys {} arrays {}}
    }
    set rows {}
    foreach {part source} [list $included $limits $doc $path] {
        if {![dict exists $part arrays spec]} {
            continue
        }
        foreach row [dict get $part arrays spec] {
            foreach key {name figure} {
                if {![dict exists $row $key]} {
                    error "datasheet::read_config: $source: a row without $key"
                }
            }
            if {![dict exists $row min] && ![dict exists $row max]} {
                error "datasheet::read_config: $source: row [dict get $row name] has no limit"
            }
            dict set row source $source
            lappend rows $row
        }
    }
    set corners {}
    foreach part [list $included $doc] {
        if {[dict exists $part arrays corner]} {
            lappend corners {*}[dict get $part arrays corner]
        }
    }
    if {[llength $corners] == 0} {
        error "datasheet::read_config: $path: no corner"
    }
    set cells {}
    if {[dict exists $doc tables library cells]} {
        set cells [dict get $doc tables library cells]
    }
    dict create path $path limits $limits rows $rows corners $corners \
        cells $cells faults [expr {[dict exists $doc arrays fault] ?
            [dict get $doc arrays fault] : {}}]
}

#======================================================================
# Run output
#======================================================================
proc datasheet::read_text {path} {
    if {[catch {open $path} f]} {
        error "datasheet::read_text: $f"
    }
    set text [read $f]
    close $f
    return $text
}

# values.csv: row, where, value, unit, netlist; one record a line
proc datasheet::read_values {path} {
    set text [read_text $path]
    set lines [split [string trimright $text "\n"] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet::read_values: $path: header '[lindex $lines 0]'"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "datasheet::read_values: $path:$number: not five fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[A-Za-z0-9_]+$} $row]} {
            error "datasheet::read_values: $path:$number: row '$row'"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "datasheet::read_values: $path:$number: value '$value'"
        }
        if {$where eq ""} {
            error "datasheet::read_values: $path:$number: no place"
        }
        lappend records [dict create row $row where $where value $value \
            unit $unit netlist $netlist]
    }
    if {[llength $records] == 0} {
        error "datasheet::read_values: $path: no values"
    }
    return $records
}

# "CORNER ?sample N? ?KEY=VALUE ...?" -> {corner C sample N conditions {...}}
proc datasheet::parse_where {where corners} {
    set words [split $where " "]
    set corner [lindex $words 0]
    if {$corner ni $corners} {
        error "datasheet::parse_where: '$where': no corner $corner"
    }
    set sample ""
    set conditions {}
    set words [lrange $words 1 end]
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {$word eq "sample"} {
            set words [lassign $words sample]
            if {![string is integer -strict $sample] || $sample < 1} {
                error "datasheet::parse_where: '$where': sample '$sample'"
            }
        } elseif {[regexp {^[A-Za-z_]+=\S+$} $word]} {
            lappend conditions $word
        } else {
            error "datasheet::parse_where: '$where': '$word'"
        }
    }
    dict create corner $corner sample $sample conditions $conditions
}

# table.md: one line a row, in the configuration's order; {limit status}
proc datasheet::read_status {path} {
    set text [read_text $path]
    set lines [split [string trim $text] "\n"]
    if {![string match "| Row | Limit | Worst |*| Status |" [lindex $lines 0]]} {
        error "datasheet::read_status: $path: header '[lindex $lines 0]'"
    }
    set result {}
    foreach line [lrange $lines 2 end] {
        # escaped bars belong to the row's text
        set cells [split [string map {"\\|" "\x01"} [string trim $line |]] |]
        if {[llength $cells] != 8} {
            error "datasheet::read_status: $path: not eight cells: $line"
        }
        set limit  [string trim [lindex $cells 1]]
        set status [string trim [lindex $cells 7]]
        lappend result [list $limit $status]
    }
    return $result
}

# "at least A, at most B" -> {A B}, "" where absent
proc datasheet::parse_limit {text} {
    set low ""
    set high ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> low]} {
        } elseif {[regexp {^at most (\S+)$} $part -> high]} {
        } else {
            error "datasheet::parse_limit: '$text'"
        }
    }
    list $low $high
}

# "name = number" lines of a log; the last of each name
proc datasheet::read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

#======================================================================
# Rows against their limits
#======================================================================
proc datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    join $parts ", "
}

# margin of a value to its limits; negative outside
proc datasheet::margin {row value} {
    set margin Inf
    if {[dict exists $row min]} {
        set margin [expr {min($margin, $value - [dict get $row min])}]
    }
    if {[dict exists $row max]} {
        set margin [expr {min($margin, [dict get $row max] - $value)}]
    }
    return $margin
}

# worst of records, by margin; the first of equals
proc datasheet::worst {row records} {
    set best ""
    foreach record $records {
        set m [margin $row [dict get $record value]]
        if {$best eq "" || $m < $bestm} {
            set best $record
            set bestm $m
        }
    }
    return $best
}

# every row of a configuration with its figures and the run's status:
# list of dicts {row, state, status, values {corner {records}}, unit}
proc datasheet::judge {cfg records statuses} {
    set corners {}
    foreach corner [dict get $cfg corners] {
        lappend corners [dict get $corner name]
    }
    set rows [dict get $cfg rows]
    if {[llength $statuses] != [llength $rows]} {
        error "datasheet::judge: the run's table has [llength $statuses] rows,\
            the configuration [llength $rows]: not a run of this configuration"
    }
    set names {}
    foreach row $rows {
        lappend names [dict get $row name]
    }
    foreach record $records {
        if {[dict get $record row] ni $names} {
            error "datasheet::judge: the run has values of row\
                [dict get $record row], which the configuration does not hold"
        }
    }
    set judged {}
    foreach row $rows status $statuses {
        lassign $status limit text
        lassign [parse_limit $limit] low high
        foreach {key bound} [list min $low max $high] {
            if {[dict exists $row $key] != ($bound ne "")
                    || ($bound ne "" && $bound != [dict get $row $key])} {
                error "datasheet::judge: row [dict get $row name]: the run's\
                    limit '$limit', the configuration's '[limit_text $row]'"
            }
        }
        set name [dict get $row name]
        set values [dict create]
        set unit ""
        foreach record $records {
            if {[dict get $record row] ne $name} {
                continue
            }
            set place [parse_where [dict get $record where] $corners]
            dict set record place $place
            dict lappend values [dict get $place corner] $record
            set unit [dict get $record unit]
        }
        # own verdict from the values, against the run's
        if {[dict size $values] == 0} {
            set state "not measured"
        } else {
            set state met
            dict for {corner list} $values {
                foreach record $list {
                    if {[margin $row [dict get $record value]] < 0} {
                        set state missed
                    }
                }
            }
        }
        regexp {^(met|missed|not measured)} $text -> run_state
        if {![info exists run_state]} {
            error "datasheet::judge: row $name: status '$text'"
        }
        if {$run_state ne $state} {
            error "datasheet::judge: row $name: the run says '$text', its\
                values are $state of [limit_text $row]"
        }
        unset run_state
        if {$unit eq "" && [dict exists $row unit]} {
            set unit [dict get $row unit]
        }
        lappend judged [dict create row $row state $state status $text \
            values $values unit $unit]
    }
    return $judged
}

#======================================================================
# Markdown
#======================================================================
proc datasheet::cell {text} {
    string map {| \\|} $text
}

proc datasheet::table {header rows} {
    set out "| [join $header " | "] |\n"
    append out "|[string repeat "---|" [llength $header]]\n"
    foreach row $rows {
        set cells {}
        foreach c $row {
            lappend cells [cell $c]
        }
        append out "| [join $cells " | "] |\n"
    }
    return $out
}

# sources under the run folders are named as the runs write them, so the
# datasheet names no folder of the machine it was made on
proc datasheet::stamp {sources} {
    variable tool
    variable shown
    set names {}
    foreach source $sources {
        foreach {prefix name} $shown {
            if {[string first $prefix/ $source] == 0} {
                set source $name/[string range $source [string length $prefix/] end]
                break
            }
        }
        lappend names $source
    }
    return "_Generated by `$tool` from [join $names {, }]._\n\n"
}

# number as printed: a value from the run keeps its text
proc datasheet::number {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    format %.4g $value
}

# the electrical table of judged rows: per corner, then least, typical,
# greatest over all values
proc datasheet::rows_table {judged corners typical} {
    set header [list Row Limit]
    foreach corner $corners {
        lappend header $corner
    }
    lappend header Min Typ Max Unit State
    set lines {}
    foreach j $judged {
        set row [dict get $j row]
        set line [list [dict get $row name] [limit_text $row]]
        set all {}
        set sampled 0
        foreach corner $corners {
            if {![dict exists [dict get $j values] $corner]} {
                if {[dict size [dict get $j values]] == 0} {
                    lappend line "not measured"
                } elseif {[dict exists $row corners] && $corner ni [dict get $row corners]} {
                    lappend line "[join [dict get $row corners] {, }] only"
                } else {
                    error "datasheet::rows_table: row [dict get $row name] has no value at $corner"
                }
                continue
            }
            set records [dict get $j values $corner]
            set worst [worst $row $records]
            set samples 0
            foreach record $records {
                if {[dict get $record place sample] ne ""} {
                    incr samples
                }
            }
            set text [dict get $worst value]
            if {$samples > 0} {
                set sampled $samples
                append text " (worst of $samples seeds)"
                lappend all {*}$records
            } else {
                lappend all $worst
            }
            set conditions [dict get $worst place conditions]
            if {[llength $conditions] > 0} {
                append text " at [join $conditions { }]"
            }
            lappend line $text
        }
        if {[llength $all] == 0} {
            lappend line "" "" ""
        } else {
            set least [lindex $all 0]
            set greatest [lindex $all 0]
            foreach record $all {
                if {[dict get $record value] < [dict get $least value]} {
                    set least $record
                }
                if {[dict get $record value] > [dict get $greatest value]} {
                    set greatest $record
                }
            }
            if {$sampled > 0} {
                set sum 0.0
                foreach record $all {
                    set sum [expr {$sum + [dict get $record value]}]
                }
                set typ "[number [expr {$sum / [llength $all]}]] (mean)"
            } elseif {[dict exists [dict get $j values] $typical]} {
                set typ [dict get [worst $row [dict get $j values $typical]] value]
            } else {
                set typ ""
            }
            lappend line [dict get $least value] $typ [dict get $greatest value]
        }
        set state [dict get $j state]
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append state " (stretch)"
        }
        lappend line [dict get $j unit] $state
        lappend lines $line
    }
    table $header $lines
}

#======================================================================
# Pending list
#======================================================================
# {key reason} for each line
proc datasheet::read_pending {path} {
    set items {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet::read_pending: $path:$number: no reason: $line"
        }
        lappend items [list $key [string trim $reason]]
    }
    return $items
}

# unmet rows: each missed or unmeasured binding row, each pending row
proc datasheet::unmet_table {judged pending name corners} {
    set reasons [dict create]
    foreach item $pending {
        lassign $item key reason
        if {[regexp "^${name}:spec:(.+)\$" $key -> row]} {
            dict set reasons $row $reason
        }
    }
    set lines {}
    foreach j $judged {
        set row [dict get $j row]
        set rname [dict get $row name]
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            continue
        }
        set listed [dict exists $reasons $rname]
        if {[dict get $j state] eq "met" && !$listed} {
            continue
        }
        set figure "not measured"
        set all {}
        dict for {corner records} [dict get $j values] {
            lappend all {*}$records
        }
        if {[llength $all] > 0} {
            set worst [worst $row $all]
            set figure [join [concat [dict get $worst value] [dict get $j unit] \
                at [dict get $worst where]]]
        }
        set reason [expr {$listed ? [dict get $reasons $rname] : "not on the pending list"}]
        set state [dict get $j state]
        if {$state eq "met"} {
            set state "met in this run, still listed"
        }
        lappend lines [list $rname [limit_text $row] $figure $state $reason]
    }
    table {Row Limit "Figure (worst in this run)" State "Pending reason"} $lines
}

# other pending items, not rows
proc datasheet::open_table {pending name} {
    set lines {}
    foreach item $pending {
        lassign $item key reason
        if {[string match "${name}:spec:*" $key]} {
            continue
        }
        lappend lines [list $key $reason]
    }
    table {Item Reason} $lines
}

#======================================================================
# Generated blocks
#======================================================================
proc datasheet::corners_block {cfg} {
    set lines {}
    foreach corner [dict get $cfg corners] {
        set line {}
        foreach key {name process vdd temp res cap hbt} {
            lappend line [expr {[dict exists $corner $key] ? [dict get $corner $key] : ""}]
        }
        set params {}
        if {[dict exists $corner params]} {
            dict for {k v} [dict get $corner params] {
                lappend params "$k = $v"
            }
        }
        lappend line [join $params ", "]
        lappend lines $line
    }
    table {Corner Process "Supply, V" "Temperature, C" Resistors Capacitors HBT Parameters} $lines
}

# netlists of the run: extracted or schematic, by the files signoff wrote
proc datasheet::netlists {rundir cells} {
    set result [dict create]
    foreach cell $cells {
        set plain [file join $rundir netlists $cell.spice]
        set schematic [file join $rundir netlists $cell.schematic.spice]
        if {[file exists $schematic]} {
            dict set result $cell schematic
        } elseif {[file exists $plain]} {
            set head [lindex [split [read_text $plain] "\n"] 0]
            if {![string match -nocase "*extracted*" $head]} {
                error "datasheet::netlists: $plain is neither schematic nor extracted: $head"
            }
            dict set result $cell extracted
        } else {
            error "datasheet::netlists: the run has no netlist of $cell"
        }
    }
    return $result
}

# netlist of a row's figure: the cells that its run's cells.spice holds
# extracted, else schematic
proc datasheet::row_netlist {rundir judged} {
    set row [dict get $judged row]
    if {[dict size [dict get $judged values]] == 0} {
        return "not measured"
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    set kinds {}
    dict for {corner records} [dict get $judged values] {
        foreach record $records {
            set folder [string map {" " _ = _} [dict get $record where]]
            set path [file join $rundir spec $bench $folder cells.spice]
            set extracted {}
            foreach line [split [read_text $path] "\n"] {
                if {[regexp {^\* (\S+), extracted} $line -> cell]} {
                    lappend extracted $cell
                }
            }
            lappend kinds [expr {[llength $extracted] > 0 ?
                "[join $extracted {, }] extracted, other blocks schematic" : "schematic"}]
        }
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        error "datasheet::row_netlist: row [dict get $row name] ran on differing netlists: [join $kinds {; }]"
    }
    lindex $kinds 0
}

# the report's checks other than the rows: {check item status text}
proc datasheet::report_checks {path groups} {
    if {[catch {json::json2dict [read_text $path]} report]} {
        error "datasheet::report_checks: $path: $report"
    }
    set lines {}
    foreach group $groups {
        if {![dict exists $report checks $group]} {
            error "datasheet::report_checks: $path: no check $group"
        }
        set check [dict get $report checks $group]
        foreach item [dict get $check items] {
            lappend lines [list $group [dict get $item name] [dict get $item status] \
                [dict get $item text]]
        }
        if {[llength [dict get $check items]] == 0} {
            lappend lines [list $group "" [dict get $check status] \
                [join [dict get $check notes] "; "]]
        }
    }
    list [dict get $report verdict] $lines
}

# the newest commit whose tracked files equal the run's inputs
proc datasheet::run_commit {report_path forced} {
    variable depth
    set report [json::json2dict [read_text $report_path]]
    set inputs [dict get $report inputs]
    if {$forced ne ""} {
        set commits [list [exec git rev-parse $forced]]
    } else {
        set commits [split [string trim [exec git rev-list --max-count=$depth HEAD]] "\n"]
    }
    set sums [dict create]
    set untracked {}
    foreach commit $commits {
        set blobs [dict create]
        foreach line [split [exec git ls-tree -r $commit -- {*}[dict keys $inputs]] "\n"] {
            if {[regexp {^\S+ blob (\S+)\t(.+)$} $line -> blob path]} {
                dict set blobs $path $blob
            }
        }
        set same 1
        set untracked {}
        dict for {path sum} $inputs {
            if {![dict exists $blobs $path]} {
                if {[string match build/* $path]} {
                    lappend untracked $path
                    continue
                }
                set same 0
                break
            }
            set blob [dict get $blobs $path]
            if {![dict exists $sums $blob]} {
                dict set sums $blob [lindex [exec git cat-file blob $blob | sha256sum] 0]
            }
            if {[dict get $sums $blob] ne $sum} {
                set same 0
                break
            }
        }
        if {$same} {
            return [list [exec git rev-parse --short $commit] $untracked]
        }
    }
    if {$forced ne ""} {
        error "datasheet::run_commit: $report_path: the run's inputs differ from commit $forced"
    }
    error "datasheet::run_commit: $report_path: no commit of the last $depth has the run's inputs"
}

# figures printed by a bench's runs: {label bench figure file unit
# ?corners?}; a bench that runs at fewer corners names them
# the run of a bench at a corner: its own folder, or else the one run at
# other conditions (noise at 85 C); rows' extra conditions run beside it
proc datasheet::corner_run {rundir bench corner} {
    set own [file join $rundir spec $bench $corner]
    if {[file isdirectory $own]} { return $own }
    set dirs [glob -nocomplain -type d [file join $rundir spec $bench ${corner}_temp_*]]
    if {[llength $dirs] != 1} {
        error "datasheet::printed_table: no single run of $bench at $corner in $rundir"
    }
    return [lindex $dirs 0]
}

proc datasheet::printed_table {rundir specs corners} {
    set header [list Figure Bench]
    foreach corner $corners {
        lappend header $corner
    }
    lappend header Unit
    set lines {}
    foreach spec $specs {
        lassign $spec label bench figure file unit only
        set line [list $label "$bench.$figure"]
        foreach corner $corners {
            if {$only ne "" && $corner ni $only} {
                lappend line "not run"
                continue
            }
            set figures [read_figures [file join [corner_run $rundir $bench $corner] $file]]
            if {![dict exists $figures $figure]} {
                error "datasheet::printed_table: $bench at $corner printed no $figure"
            }
            lappend line [dict get $figures $figure]
        }
        lappend line $unit
        lappend lines $line
    }
    table $header $lines
}

# make qfg-drift's map: its header and rows as printed
proc datasheet::drift_table {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 0 2] ne {corner pat side} || [llength $header] != 10} {
        error "datasheet::drift_table: $path: header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 10} {
            error "datasheet::drift_table: $path: not ten fields: $line"
        }
        foreach value [lrange $fields 3 end] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "datasheet::drift_table: $path: '$value' in: $line"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "datasheet::drift_table: $path: no rows"
    }
    set names {Corner Pattern Side "Fixed point less preset, mV" "G, nS" "C, pF"
        "C/G, us" "Projected at 0, mV" "Fitted at 0, mV" Points}
    table $names $rows
}

# netlists of the drift runs against the sign-off run's
proc datasheet::drift_netlists {driftdir rundir} {
    set runs [lsort [glob -nocomplain -type d [file join $driftdir *-*-*]]]
    if {[llength $runs] == 0} {
        error "datasheet::drift_netlists: no runs in $driftdir"
    }
    set differ [dict create]
    set seen [dict create]
    foreach run $runs {
        set files [glob -nocomplain -type f [file join $run netlists *.spice]]
        if {[llength $files] == 0} {
            error "datasheet::drift_netlists: $run has no netlists"
        }
        foreach file $files {
            set other [file join $rundir netlists [file tail $file]]
            set text [read_text $file]
            dict set seen [file tail $file] $text 1
            if {![file exists $other] || $text ne [read_text $other]} {
                dict incr differ [file tail $file]
            }
        }
    }
    set words {}
    foreach file [lsort [dict keys $differ]] {
        lappend words "$file ([dict get $differ $file] of [llength $runs] runs)"
    }
    set mixed {}
    foreach file [lsort [dict keys $seen]] {
        if {[dict size [dict get $seen $file]] > 1} {
            lappend mixed $file
        }
    }
    list [llength $runs] $words $mixed
}

#======================================================================
# The datasheet's blocks
#======================================================================
proc datasheet::fill {path blocks} {
    set text [read_text $path]
    dict for {name body} $blocks {
        set open "<!-- generated: $name -->"
        set close "<!-- end: $name -->"
        set first [string first $open $text]
        set last [string first $close $text]
        if {$first < 0 || $last < $first} {
            error "datasheet::fill: $path has no block $name"
        }
        if {[string first $open $text [expr {$first + 1}]] >= 0} {
            error "datasheet::fill: $path has block $name twice"
        }
        set text "[string range $text 0 [expr {$first + [string length $open] - 1}]]\n$body[string range $text $last end]"
    }
    foreach marker [regexp -all -inline {<!-- generated: [^ ]+ -->} $text] {
        regexp {generated: (\S+)} $marker -> name
        if {![dict exists $blocks $name]} {
            error "datasheet::fill: $path: block $name is not generated here"
        }
    }
    return $text
}

proc datasheet::main {argv} {
    variable config
    variable core
    set signoff build/signoff
    set drift build/qfg-drift
    set forced ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -signoff {set signoff $value}
            -drift   {set drift $value}
            -commit  {set forced $value}
            default  {error "datasheet::main: option $option"}
        }
    }
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/datasheet.tcl ?-signoff DIR? ?-drift DIR? ?-commit C? DATASHEET"
    }
    set sheet [lindex $argv 0]
    variable shown [list [string trimright $signoff /] build/signoff \
        [string trimright $drift /] build/qfg-drift]

    # stage and core runs
    set stage [read_config $config]
    set ota [read_config $core]
    set rundir [file join $signoff [file rootname [file tail $config]]]
    set coredir [file join $signoff [file rootname [file tail $core]]]
    set corners {}
    set typical ""
    foreach corner [dict get $stage corners] {
        lappend corners [dict get $corner name]
        if {[dict get $corner process] eq "tt"} {
            set typical [dict get $corner name]
        }
    }
    set values [read_values [file join $rundir spec values.csv]]
    set judged [judge $stage $values [read_status [file join $rundir spec table.md]]]
    set core_judged [judge $ota [read_values [file join $coredir spec values.csv]] \
        [read_status [file join $coredir spec table.md]]]
    lassign [run_commit [file join $rundir report.json] $forced] commit built
    lassign [run_commit [file join $coredir report.json] $forced] core_commit core_built
    lassign [report_checks [file join $rundir report.json] {spec faults}] verdict stage_checks
    lassign [report_checks [file join $coredir report.json] {drc lvs pex spec faults}] \
        core_verdict core_checks
    set nets [netlists $rundir [dict get $stage cells]]
    set pending [read_pending signoff/pending]
    set name [file rootname [file tail $config]]

    set run "the sign-off run of commit $commit (`signoff run $config`)"
    set core_run "the sign-off run of commit $core_commit (`signoff run $core`)"
    set csv [file join $rundir spec values.csv]
    set md [file join $rundir spec table.md]
    set drawn {}
    set schematic {}
    dict for {cell kind} $nets {
        if {$kind eq "extracted"} {
            lappend drawn $cell
        } else {
            lappend schematic $cell
        }
    }
    set networds "[join $drawn {, }] extracted from the layout and [join $schematic {, }] as schematics"

    set blocks [dict create]
    dict set blocks run "[stamp [list "$rundir/report.json" "$coredir/report.json"]]The\
        tables and figures of sections 5, 7 and 9 come from $run, verdict\
        $verdict, and the OTA core's own rows and checks from $core_run,\
        verdict $core_verdict. A run is named by the newest commit whose files\
        equal the run's recorded inputs (decks, cells, fault patches); the\
        built inputs ([join [lsort -unique [concat $built $core_built]] {, }])\
        are made from those files. In the stage's run the blocks are\
        $networds.\n"
    set list {}
    dict for {cell kind} $nets {
        lappend list [list $cell $kind]
    }
    dict set blocks netlists "[stamp [list "$rundir/netlists"]][table {Block Netlist} $list]"
    dict set blocks corners "[stamp [list [dict get $stage limits]]][corners_block $stage]"

    set spec {}
    set own {}
    foreach j $judged {
        if {[dict get $j row source] eq [dict get $stage limits]} {
            lappend spec $j
        } else {
            lappend own $j
        }
    }
    set sources [list $csv $md [dict get $stage limits]]
    dict set blocks rows "[stamp $sources][rows_table $spec $corners $typical]"
    dict set blocks own "[stamp [list $csv $md $config]][rows_table $own $corners $typical]"
    set about {}
    foreach j $judged {
        set row [dict get $j row]
        set words [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        if {[dict exists $row at]} {
            set at {}
            dict for {k v} [dict get $row at] {
                lappend at "$k = $v"
            }
            append words " ([join $at {, }] at each corner)"
        }
        if {[dict exists $row samples]} {
            append words " ([dict get $row samples] fixed mismatch seeds)"
        }
        if {[dict exists $row corners]} {
            append words " (corners: [join [dict get $row corners] {, }])"
        }
        lappend about [list [dict get $row name] [dict get $row figure] \
            [row_netlist $rundir $j] $words]
    }
    dict set blocks definitions "[stamp [list [dict get $stage limits] $config "$rundir/spec/BENCH/CORNER/cells.spice"]][table {Row Figure Netlist Definition} $about]"
    dict set blocks unmet "[stamp [list $csv $md signoff/pending]][unmet_table $judged $pending $name $corners]"
    dict set blocks open "[stamp [list signoff/pending]][open_table $pending $name]"

    set printed {
        {"OTA gain above the QFG corner (plateau)" ota_ac a_plateau_db run.log dB}
        {"OTA unity-gain frequency" ota_ac ota_ugf_mhz run.log MHz}
        {"Least Vds - Vdsat in the FVF input stage" ota_ac fvf_margin_min_mv run.log mV}
        {"Hold-loop crossover frequency" loop ugf_mhz post.log MHz}
        {"Feedback factor in the hold phase" loop beta_hold post.log ""}
        {"Loop margin in the non-overlap gap (no row)" loop pm_gap_deg post.log deg}
        {"Common-mode loop crossover frequency" cmloop ugf_mhz post.log MHz}
        {"Output common-mode error in main" main vocm_err_mv run.log mV}
        {"Settling error at the ten reads, largest" settle err_mv run.log mV}
        {"Settling error, positive steps" settle err_pos_mv run.log mV}
        {"Settling error, negative steps" settle err_neg_mv run.log mV}
        {"Final differential output, positive step" settle final_pos_v run.log V}
        {"Final differential output, negative step" settle final_neg_v run.log V}
        {"Island (sampled charge) noise, input-referred" noise island_uv post.log uVrms}
        {"Hold-phase noise, input-referred" noise hold_uv post.log uVrms}
        {"SAR kT/C noise, input-referred" noise sar_uv post.log uVrms}
        {"OTA excess noise factor n" noise ota_n post.log ""}
        {"Cin + Cp per side" noise cin_cp_ff run.log fF}
        {"Bias current after the 10 ns ramp" startup iref_10ns_ua run.log uA}
        {"Start-up circuit's current after start" startup start_off_ua run.log uA}
        {"Supply current, quiescent" power idd_ua run.log uA tt}
    }
    set present {}
    foreach corner [dict get $stage corners] {
        lappend present [dict get $corner name]
    }
    dict set blocks printed "[stamp [list "$rundir/spec/BENCH/CORNER/run.log and post.log"]][printed_table $rundir $printed $present]"

    set selftest {
        {"Low threshold's flip, test output" selftest_flip flip_lo_level_mv run.log mV}
        {"High threshold's flip, test output" selftest_flip flip_hi_level_mv run.log mV}
        {"Test gain, 2 Ct/Cf" selftest_flip test_gain run.log ""}
    }
    dict set blocks selftest "[stamp [list "$rundir/spec/selftest_flip/CORNER/run.log"]][printed_table $rundir $selftest $present]"

    set core_rows {}
    foreach line $core_checks {
        lappend core_rows $line
    }
    dict set blocks core "[stamp [list "$coredir/report.json" "$coredir/spec/values.csv" "$coredir/spec/table.md" [dict get $ota limits]]]Checks\
        of $core_run:\n\n[table {Check Item Status Result} $core_checks]\n[rows_table $core_judged $corners $typical]"

    set faults {}
    foreach line $stage_checks {
        if {[lindex $line 0] eq "faults"} {
            lappend faults [list $config {*}[lrange $line 1 end]]
        }
    }
    foreach line $core_checks {
        if {[lindex $line 0] eq "faults"} {
            lappend faults [list $core {*}[lrange $line 1 end]]
        }
    }
    # a message's "; see FILE" names the run's own folder on the machine that ran it
    set faults [lmap line $faults {
        lset line end [regsub {; see \S+$} [lindex $line end] ""]
    }]
    dict set blocks faults "[stamp [list "$rundir/report.json" "$coredir/report.json"]][table {Configuration Fault Status Result} $faults]"

    # QFG drift map
    set map [file join $drift map.txt]
    lassign [drift_netlists $drift $rundir] count differ mixed
    set same [expr {[llength $differ] == 0 ? "on the same netlists as the stage's sign-off run" :
        "on netlists that differ from those of the stage's sign-off run in [join $differ {, }]"}]
    dict set blocks drift "[stamp [list $map "$drift/*/netlists"]]The\
        map comes from `make qfg-drift` ($count runs of `signoff sim benches/drift.toml`,\
        $same[expr {[llength $mixed] > 0 ?
            ", and whose own netlists of [join $mixed {, }] differ from run to run" : ""}];\
        the runs record no commit).\n\n[drift_table $map]"

    # figures: each picture must be there, drawn by the plot script
    set docdir [file dirname $sheet]
    set plots [file join scripts datasheet_plots.py]
    set figures [list \
        fig-settle settle.png "Figure 2. Differential output in a hold phase\
            after a +0.4 V differential input (top) and its distance from the\
            final value of a stretched ripple-free hold of the same circuit\
            (bottom) at each corner, beside the 10 mV 1.1 MHz supply ripple,\
            with the row's limit. Extracted OTA core in\
            the stage, other blocks schematic. From $run, bench settle\
            (settle_wave.txt of each corner's run)." \
        fig-bode ota_bode.png "Figure 3. OTA differential gain and phase in the\
            hold-phase fixture at each corner. The dot marks the QFG corner, the\
            frequency where the gain passes midway (in dB) between a0 at 1 mHz\
            and the plateau that the bench prints, found by the plot script on\
            the bench's data. Extracted OTA core. From $run, bench ota_ac\
            (ota_ac_bode.txt of each corner's run)." \
        fig-noise noise.png "Figure 4. Input-referred noise terms at 85 C, an\
            estimate from .noise of the fixtures plus the charge sampled on the\
            summing-node island and the SAR's kT/C, each counted once, as the\
            noise bench's post script prints them. Extracted OTA core in the\
            fixtures, other blocks schematic. From $run, bench noise." \
        fig-psr psr.png "Figure 5. Supply rejection of 10 mV 1.1 MHz ripple, read\
            as the input-referred 100 kHz alias, at each fixed mismatch seed at\
            tt. Extracted OTA core in the stage, untrimmed. From $run, row psr\
            (values.csv)." \
        fig-drift qfg_drift.png "Figure 6. Net charge per period into each QFG\
            island against its gate's offset from the preset, for each corner,\
            pattern and side. The crosses mark the fixed points of the map.\
            Extracted OTA core in the stage. From `make qfg-drift` (the runs of\
            section 6)." \
        fig-layout ota_layout.png "Figure 7. The drawn OTA core, plotted by\
            `make layout-plot` from the core's GDS. This picture is not redrawn\
            with the datasheet."]
    foreach {block png caption} $figures {
        if {![file isfile [file join $docdir $png]]} {
            error "datasheet::main: [file join $docdir $png] is missing"
        }
        set source [expr {$png eq "ota_layout.png" ? "layout/plot.py" : $plots}]
        dict set blocks $block "!\[[lindex [split $png .] 0]\]($png)\n\n*[regsub -all {\s+} $caption { }]*\n\n_Picture drawn by `$source`; caption generated by `scripts/datasheet.tcl`._\n"
    }

    set text [fill $sheet $blocks]
    set f [open $sheet w]
    puts -nonewline $f $text
    close $f
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
