#----------------------------------------------------------------------
# datasheet.test  known tables from scripts/datasheet.tcl
#----------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::test

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
source [file join $here .. scripts datasheet.tcl]

# the small configuration reads its include from the cases folder
proc config {} {
    set old [pwd]
    cd $::cases
    try {
        datasheet::read_config datasheet_config.toml
    } finally {
        cd $old
    }
}

proc case {name} {
    file join $::cases $name
}

proc judged {{values datasheet_values.csv} {table datasheet_table.md}} {
    datasheet::judge [config] [datasheet::read_values [case $values]] \
        [datasheet::read_status [case $table]]
}

# rows of one source file
proc part {judged source} {
    set rows {}
    foreach j $judged {
        if {[dict get $j row source] eq $source} {
            lappend rows $j
        }
    }
    return $rows
}

#----------------------------------------------------------------------
# configuration
#----------------------------------------------------------------------
test datasheet-1.0 {rows of the limits file, then the configuration's own} -body {
    set names {}
    foreach row [dict get [config] rows] {
        lappend names [dict get $row name] [dict get $row source]
    }
    set names
} -result {gain datasheet_limits.toml err datasheet_limits.toml psr datasheet_limits.toml\
    noise datasheet_limits.toml model datasheet_limits.toml qfg datasheet_config.toml}

test datasheet-1.1 {limits as written, arrays over lines, comments dropped} -body {
    set cfg [config]
    set gain [lindex [dict get $cfg rows] 0]
    list [dict get $gain min] [dict get $gain max] [dict get $cfg cells] \
        [dict get [lindex [dict get $cfg rows] end] about] \
        [dict get [lindex [dict get $cfg rows] 3] at]
} -result {1.98 2.02 {ota bias} {QFG distance} {temp 85}}

test datasheet-1.2 {corners table} -body {
    datasheet::corners_block [config]
} -result {| Corner | Process | Supply, V | Temperature, C | Resistors | Capacitors | HBT | Parameters |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 |  |  |  | vcm = 0.6 |
| slow | ss | 1.08 | -20 | wcs |  |  | vcm = 0.54 |
| fast | ff | 1.32 | 85 | bcs |  |  | vcm = 0.66 |
}

test datasheet-1.3 {unterminated array fails} -body {
    datasheet::read_toml [case datasheet_bad_array.toml]
} -returnCodes error -match glob -result {datasheet::read_toml:*unterminated*}

test datasheet-1.4 {a line that is no key = value fails} -body {
    datasheet::read_toml [case datasheet_bad_line.toml]
} -returnCodes error -match glob -result {datasheet::read_toml:*:2: not a key = value line*}

# inline tables: keys found wherever they start (the second key of a
# short table lies past the length of the text after it)
test datasheet-1.4.1 {inline tables of two and three keys} -body {
    list [lindex [datasheet::toml_value "{vdd = 1.32, vcm = 0.66}" 0] 0] \
        [lindex [datasheet::toml_value "{temp = -20, vdd = 1.32, vcm = 0.66}" 0] 0] \
        [lindex [datasheet::toml_value "{temp = -20}" 0] 0]
} -result {{vdd 1.32 vcm 0.66} {temp -20 vdd 1.32 vcm 0.66} {temp -20}}

test datasheet-1.5 {missing configuration fails} -body {
    datasheet::read_toml [case datasheet_none.toml]
} -returnCodes error -match glob -result {datasheet::read_toml:*}

#----------------------------------------------------------------------
# known table
#----------------------------------------------------------------------
# gain misses at slow (2.0251 > 2.02); err's tt has two values, 0.6 and
# 0.61, and shows the worse; psr runs three seeds at tt only, typical
# their mean 45; noise is read at 85 C; model has no value.
test datasheet-2.0 {known values give the known table} -body {
    datasheet::rows_table [part [judged] datasheet_limits.toml] {tt slow fast} tt
} -result {| Row | Limit | tt | slow | fast | Min | Typ | Max | Unit | State |
|---|---|---|---|---|---|---|---|---|---|
| gain | at least 1.98, at most 2.02 | 1.9919 | 2.0251 | 1.9907 | 1.9907 | 1.9919 | 2.0251 | V/V | missed |
| err | at most 0.8 | 0.61 | 0.25 | 0.79 | 0.25 | 0.61 | 0.79 | mV | met |
| psr | at least 40 | 43 (worst of 3 seeds) | tt only | tt only | 43 | 45 (mean) | 47 | dB | met |
| noise | at most 200 | 199.8 at temp=85 | 193.3 at temp=85 | 205.2 at temp=85 | 193.3 | 199.8 | 205.2 | uVrms | missed |
| model | at most 2 | not measured | not measured | not measured |  |  |  | mV | not measured |
}

test datasheet-2.1 {own rows apart} -body {
    datasheet::rows_table [part [judged] datasheet_config.toml] {tt slow fast} tt
} -result {| Row | Limit | tt | slow | fast | Min | Typ | Max | Unit | State |
|---|---|---|---|---|---|---|---|---|---|
| qfg | at least -2, at most 2 | -3.5 | 1.5 | 2.5 | -3.5 | -3.5 | 2.5 | mV | missed |
}

test datasheet-2.2 {worst by margin, in both orders} -body {
    set row {name r min 0 max 10}
    set a {value 9.5 where tt}
    set b {value 0.2 where slow}
    set c {value 5 where fast}
    list [dict get [datasheet::worst $row [list $a $b $c]] value] \
        [dict get [datasheet::worst $row [list $b $c $a]] value] \
        [dict get [datasheet::worst {name r max 1} [list $a $b]] value] \
        [dict get [datasheet::worst {name r max 1} [list $b $a]] value] \
        [dict get [datasheet::worst {name r min 1} [list $a $b]] value] \
        [dict get [datasheet::worst {name r min 1} [list $b $a]] value]
} -result {0.2 0.2 9.5 9.5 0.2 0.2}

test datasheet-2.3 {unmet rows with their pending reasons} -body {
    datasheet::unmet_table [judged] [datasheet::read_pending [case datasheet_pending]] \
        test {tt slow fast}
} -result {| Row | Limit | Figure (worst in this run) | State | Pending reason |
|---|---|---|---|---|
| gain | at least 1.98, at most 2.02 | 2.0251 V/V at slow | missed | not on the pending list |
| err | at most 0.8 | 0.79 mV at fast | met in this run, still listed | listed though met |
| noise | at most 200 | 205.2 uVrms at fast temp=85 | missed | 2 to 5 uV over |
| model | at most 2 | not measured | not measured | not built |
| qfg | at least -2, at most 2 | -3.5 mV at tt | missed | not on the pending list |
}

test datasheet-2.4 {open items of the pending list} -body {
    datasheet::open_table [datasheet::read_pending [case datasheet_pending]] test
} -result {| Item | Reason |
|---|---|
| other-item | an open item |
}

test datasheet-2.5 {drift map as printed} -body {
    datasheet::drift_table [case datasheet_map.txt]
} -result {| Corner | Pattern | Side | Fixed point less preset, mV | G, nS | C, pF | C/G, us | Projected at 0, mV | Fitted at 0, mV | Points |
|---|---|---|---|---|---|---|---|---|---|
| tt | alt | p | 2.99 | 1.232 | 0.872 | 708 | 2.12 | 2.62 | 5 |
}

test datasheet-2.6 {a generated block replaced, the text around kept} -body {
    datasheet::fill [case datasheet_sheet.md] {one "new\n"}
} -result "a\n<!-- generated: one -->\nnew\n<!-- end: one -->\nb\n"

#----------------------------------------------------------------------
# missing or garbled input fails
#----------------------------------------------------------------------
test datasheet-3.0 {missing values.csv} -body {
    datasheet::read_values [case datasheet_none.csv]
} -returnCodes error -match glob -result {datasheet::read_text:*}

test datasheet-3.1 {a value that is no number} -body {
    datasheet::read_values [case datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {datasheet::read_values:*:7: value 'abc'}

test datasheet-3.2 {a line of four fields} -body {
    datasheet::read_values [case datasheet_values_short.csv]
} -returnCodes error -match glob -result {datasheet::read_values:*:4: not five fields*}

test datasheet-3.3 {another header} -body {
    datasheet::read_values [case datasheet_values_header.csv]
} -returnCodes error -match glob -result {datasheet::read_values:*header*}

test datasheet-3.4 {nan} -body {
    datasheet::read_values [case datasheet_values_nan.csv]
} -returnCodes error -match glob -result {datasheet::read_values:*value 'nan'}

test datasheet-3.5 {no values} -body {
    datasheet::read_values [case datasheet_values_empty.csv]
} -returnCodes error -match glob -result {datasheet::read_values:*no values}

test datasheet-3.6 {a corner the configuration does not hold} -body {
    judged datasheet_values_corner.csv
} -returnCodes error -match glob -result {datasheet::parse_where: 'typical': no corner typical}

test datasheet-3.7 {the run's limit differs from the configuration's} -body {
    judged datasheet_values.csv datasheet_table_limit.md
} -returnCodes error -match glob -result {datasheet::judge: row err: the run's limit 'at most 0.9'*}

test datasheet-3.8 {the run's verdict differs from its values} -body {
    judged datasheet_values.csv datasheet_table_status.md
} -returnCodes error -match glob -result {datasheet::judge: row err: the run says 'missed*met of at most 0.8}

test datasheet-3.9 {a run of fewer rows} -body {
    judged datasheet_values.csv datasheet_table_short.md
} -returnCodes error -match glob -result {datasheet::judge: the run's table has 5 rows*}

test datasheet-3.10 {missing table.md} -body {
    datasheet::read_status [case datasheet_none.md]
} -returnCodes error -match glob -result {datasheet::read_text:*}

test datasheet-3.11 {a pending line without its reason} -body {
    datasheet::read_pending [case datasheet_pending_garbled]
} -returnCodes error -match glob -result {datasheet::read_pending:*no reason*}

test datasheet-3.12 {a drift map with nan} -body {
    datasheet::drift_table [case datasheet_map_garbled.txt]
} -returnCodes error -match glob -result {datasheet::drift_table:*'nan'*}

test datasheet-3.13 {a missing drift map} -body {
    datasheet::drift_table [case datasheet_none.txt]
} -returnCodes error -match glob -result {datasheet::read_text:*}

test datasheet-3.14 {a block the datasheet lacks} -body {
    datasheet::fill [case datasheet_sheet.md] {two "new\n"}
} -returnCodes error -match glob -result {datasheet::fill:*no block two}

test datasheet-3.15 {a block left ungenerated} -body {
    datasheet::fill [case datasheet_sheet.md] {}
} -returnCodes error -match glob -result {datasheet::fill:*block one is not generated here}

test datasheet-3.16 {a run without a block's netlist} -body {
    datasheet::netlists [case datasheet_none] {ota}
} -returnCodes error -match glob -result {datasheet::netlists: the run has no netlist of ota}

test datasheet-3.17 {a row whose corners ran on differing netlists} -body {
    datasheet::row_netlist [case datasheet_run] [lindex [judged] end]
} -returnCodes error -match glob -result {datasheet::row_netlist: row qfg ran on differing netlists:\
    ota extracted, other blocks schematic; schematic}

test datasheet-2.7 {netlist of a row from its runs' cells} -body {
    set j [lindex [judged] end]
    dict set j values [dict remove [dict get $j values] fast]
    datasheet::row_netlist [case datasheet_run] $j
} -result {ota extracted, other blocks schematic}

# a run folder made here: spec/BENCH/<folder> for each folder named
proc runs {name folders} {
    set root [tcltest::makeDirectory $name]
    foreach d $folders { file mkdir [file join $root spec loop $d] }
    return $root
}

test datasheet-4.0 {the corner's own run, beside a row's run at other conditions} -body {
    set r [runs ds40 {tt tt_temp_-20_vcm_0.66_vdd_1.32}]
    file tail [datasheet::corner_run $r loop tt]
} -result tt

test datasheet-4.1 {the one run at other conditions where the corner has none} -body {
    set r [runs ds41 {tt_temp_85 slow_temp_85}]
    file tail [datasheet::corner_run $r loop tt]
} -result tt_temp_85

test datasheet-4.2 {two runs at other conditions and none of the corner's own} -body {
    set r [runs ds42 {fast_temp_85 fast_temp_-20}]
    datasheet::corner_run $r loop fast
} -returnCodes error -match glob -result {datasheet::printed_table: no single run of loop at fast*}

test datasheet-4.3 {no run at the corner} -body {
    set r [runs ds43 {slow}]
    datasheet::corner_run $r loop tt
} -returnCodes error -match glob -result {datasheet::printed_table: no single run of loop at tt*}

tcltest::cleanupTests
