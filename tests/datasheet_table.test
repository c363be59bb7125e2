package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts datasheet_table.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc scratch {name} {
    file join [configure -tmpdir] datasheet_table $name
}

set known_limits {kind = "models"

[[corner]]
name = "typical"

[[spec]]
name = "tune_low"
figure = "sweep.f_low_mhz"
max = 7.0
unit = "MHz"
about = "lowest frequency (extracted core)"

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55.0
unit = "deg"
about = "replica-loop phase margin"

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 3.0
unit = "%"
}

set known_values {row,where,value,unit,netlist
tune_low,typical,5.1,MHz,schematic
tune_low,slow_cold,6.2,MHz,schematic
tune_low,fast_hot,5.5,MHz,schematic
phase_margin,typical,57.5,deg,schematic
phase_margin,typical vdd=1.08,56.0,deg,schematic
phase_margin,slow_cold,54.0,deg,schematic
duty,typical sample 1,47.5,%,schematic
duty,typical sample 2,52.0,%,schematic
area,the bounding box of ring_core,2763.06,um2,configured
vb_tuning,typical,4.1,%,schematic
vb_tuning,slow_cold,2.5,%,schematic
}

set known_core_values {row,where,value,unit,netlist
tune_low,typical,5.1,MHz,layout
}

proc known_run {} {
    global known_limits known_values known_core_values
    set limits [write_file [scratch signoff/top.limits.toml] $known_limits]
    write_file [scratch signoff/top.toml] "include = \"$limits\"

\[library\]
cells = \[\"a\"\]

\[spice\]
include = \[\"x.spice\",
           \"y.spice\"\]

\[\[spec\]\]
name = \"duty\"
figure = \"clock.duty_pct\"
min = 45.0
max = 55.0
unit = \"%\"
samples = 2

\[\[spec\]\]
name = \"vb_tuning\"
figure = \"model.vb_gain_pct\"
min = 2.0
unit = \"%\"

\[\[spec\]\]
name = \"area\"
figure = \"ring_core.area_um2\"
unit = \"um2\"
stretch = true
"
    write_file [scratch signoff/core.toml] "\[\[spec\]\]
name = \"tune_low\"
figure = \"sweep.f_low_mhz\"
max = 7.0
unit = \"MHz\"
"
    write_file [scratch signoff/pending] "top:spec:phase_margin  54.0 deg at slow_cold
top:spec:model_agreement  the model is not built yet
"
    set build [scratch build/signoff]
    write_file [file join $build top spec values.csv] $known_values
    write_file [file join $build core spec values.csv] $known_core_values
    write_file [file join $build top report.json] {{"version": "1.6c", "verdict": "OPEN"}}
    write_file [file join $build core report.json] {{"version": "1.6c", "verdict": "PASS"}}
    write_file [file join $build top netlists ring_core.spice] "* ring_core, extracted by Magic\n"
    write_file [file join $build top netlists bias_ota.schematic.spice] "* bias_ota\n"
    set ::datasheet_table::configs [list top [scratch signoff/top.toml] core [scratch signoff/core.toml]]
    return $build
}

proc row_of {text name} {
    set lines [split $text \n]
    set at [lsearch -glob $lines "   \\* - ``$name``*"]
    if {$at < 0} {
        return {}
    }
    set cells {}
    foreach line [lrange $lines $at [expr {$at + 5}]] {
        regexp {^   [* ] - (.*)$} $line -> cell
        lappend cells $cell
    }
    return $cells
}

test worst-max {a max limit's worst is the largest, in either order} -body {
    list [datasheet_table::worst {5.1 6.2 5.5} {} 7.0] [datasheet_table::worst {6.2 5.5 5.1} {} 7.0]
} -result {6.2 6.2}

test worst-min {a min limit's worst is the smallest, in either order} -body {
    list [datasheet_table::worst {57.5 54.0 60.1} 55.0 {}] [datasheet_table::worst {60.1 54.0 57.5} 55.0 {}]
} -result {54.0 54.0}

test worst-two-sided {a two-sided row's worst has the least margin, in either order} -body {
    list [datasheet_table::worst {47.5 52.0 46.0} 45 55] [datasheet_table::worst {52.0 46.0 47.5} 45 55] \
        [datasheet_table::worst {53.9 46.0} 45 55] [datasheet_table::worst {46.0 53.9} 45 55]
} -result {46.0 46.0 46.0 46.0}

test source-kinds {each figure says whether it is the model, the schematic or the layout} -body {
    list [datasheet_table::source model.error_pct schematic ring_core] \
        [datasheet_table::source model.kvco_ratio schematic ring_core] \
        [datasheet_table::source sweep.f_low_mhz layout {}] \
        [datasheet_table::source clock.duty_pct schematic {}] \
        [catch {datasheet_table::source clock.duty_pct spice {}}]
} -result {{model against schematic blocks, ring_core extracted} {model, fitted to schematic blocks, ring_core extracted} {extracted layout} schematic 1}

test rows-with-include {rows come from the included limits first, then the configuration's own} -body {
    known_run
    set names {}
    foreach row [datasheet_table::read_rows [scratch signoff/top.toml]] {
        lappend names [dict get $row name]
    }
    set names
} -result {tune_low phase_margin model_agreement duty vb_tuning area}

test table-known {typical, worst, source and status of each row} -body {
    set build [known_run]
    set text [datasheet_table::render $build [scratch signoff/pending]]
    list [row_of $text tune_low] [row_of $text phase_margin] [row_of $text duty] [row_of $text area] \
        [row_of $text vb_tuning]
} -result [list \
    {{``tune_low`` lowest frequency} {at most 7.0 MHz} 5.100 {6.200 (slow_cold)} {schematic blocks, ring_core extracted} met} \
    {{``phase_margin`` replica-loop phase margin} {at least 55.0 deg} 56.00 {54.00 (slow_cold)} {schematic blocks, ring_core extracted} {missed, listed in signoff/pending}} \
    {``duty`` {45.0 to 55.0 %} {47.50 to 52.00} {47.50 (typical sample 1)} {schematic blocks, ring_core extracted} met} \
    {``area`` reported 2763 2763 {drawn layout} reported} \
    {``vb_tuning`` {at least 2.0 %} 4.100 {2.500 (slow_cold)} {schematic blocks, ring_core extracted, model bench} met}]

test table-no-figure {a row with no figure in the run is printed with its pending reason} -body {
    set build [known_run]
    set text [datasheet_table::render $build [scratch signoff/pending]]
    row_of $text model_agreement
} -result {``model_agreement`` {at most 3.0 %} none none {model bench} {no figure in this run: the model is not built yet}}

test table-second-config {the drawn core's own configuration gets its own table, from the layout} -body {
    set build [known_run]
    set text [datasheet_table::render $build [scratch signoff/pending]]
    set at [string first "Rows of [scratch signoff/core.toml]" $text]
    row_of [string range $text $at end] tune_low
} -result {``tune_low`` {at most 7.0 MHz} 5.100 {5.100 (typical)} {extracted layout} met}

test insert-between-markers {the table replaces what lies between the markers, and nothing else} -body {
    set document [write_file [scratch datasheet.rst] "Head\n\n.. datasheet-table begin\n\nold table\n\n.. datasheet-table end\n\nTail\n"]
    datasheet_table::insert $document "new table"
    datasheet_table::read_text $document
} -result "Head\n\n.. datasheet-table begin\n\nnew table\n\n.. datasheet-table end\n\nTail\n"

test insert-no-markers {a document without the markers fails} -body {
    set document [write_file [scratch plain.rst] "Head\n"]
    datasheet_table::insert $document "new table"
} -returnCodes error -match glob -result {*has no*markers}

test values-missing {a missing values.csv fails} -body {
    set build [known_run]
    file delete [file join $build core spec values.csv]
    datasheet_table::render $build [scratch signoff/pending]
} -returnCodes error -match glob -result {cannot read *values.csv}

test values-garbled {a garbled value, header or line fails} -body {
    set results {}
    foreach text {
        "row,where,value,unit,netlist\ntune_low,typical,five,MHz,schematic\n"
        "row,value,unit\ntune_low,5.1,MHz\n"
        "row,where,value,unit,netlist\ntune_low,typical,5.1,MHz\n"
    } {
        set path [write_file [scratch garbled.csv] $text]
        lappend results [catch {datasheet_table::read_values $path}]
    }
    set results
} -result {1 1 1}

test pending-garbled {a pending line with no reason fails} -body {
    datasheet_table::read_pending [write_file [scratch pending] "top:spec:startup\n"]
} -returnCodes error -match glob -result {*has a key but no reason}

test values-unknown-row {a run's row that the configuration does not list fails} -body {
    set build [known_run]
    write_file [file join $build core spec values.csv] "row,where,value,unit,netlist\ntune_top,typical,9.1,MHz,layout\n"
    datasheet_table::render $build [scratch signoff/pending]
} -returnCodes error -match glob -result {*row tune_top*does not list}

test report-missing {a run without its report fails} -body {
    set build [known_run]
    file delete [file join $build top report.json]
    datasheet_table::render $build [scratch signoff/pending]
} -returnCodes error -match glob -result {cannot read *report.json}

file delete -force [scratch {}]
cleanupTests
