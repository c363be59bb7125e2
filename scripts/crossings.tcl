namespace eval crossings {
    variable header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    variable blocks {
        sweep {delay_cell, replica_cell, ring_core (tuning rows)}
        clock {delay_cell, replica_cell, ring_core, clock_buffer}
        loop {bias_ota, replica_cell}
        startup {enable_control}
        restart {enable_control detector and loss delay, bias_input}
        supply {bias_ptat}
        supply_step {ring_core bias lines, bias_input, enable_control detector, bias_ota output stage}
    }
}

# [[corner]] entries of a configuration, in file order
proc crossings::read_corners {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set current {}
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne {}} {
                lappend corners $current
            }
            set current [expr {$line eq {[[corner]]} ? [dict create res typical cap typical] : {}}]
            continue
        }
        if {$current eq {} || $line eq {} || [string match #* $line]} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        dict set current $key $value
    }
    if {$current ne {}} {
        lappend corners $current
    }

    if {[llength $corners] == 0} {
        error "$path holds no \[\[corner\]\] entry"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    return $corners
}

# rows of signoff's spec/table.md for one crossing
proc crossings::read_table {path crossing} {
    variable header
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne $header} {
        error "$path does not start with signoff's table header"
    }
    if {![regexp {^\|(---\|)+$} [lindex $lines 1]]} {
        error "$path has no header rule"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "$path line $number is not a table row"
        }
        set cells {}
        foreach cell [split $inner |] {
            lappend cells [string trim $cell]
        }
        if {[llength $cells] != 8} {
            error "$path line $number has [llength $cells] cells, not 8"
        }
        lassign $cells figure limit worst unit where least greatest status
        if {$figure eq {} || $status eq {}} {
            error "$path line $number has no row or no status"
        }
        if {$worst ne {}} {
            if {![string is double -strict $worst]} {
                error "$path line $number: '$worst' is not a number"
            }
            if {$where ne $crossing && ![string match "$crossing *" $where]} {
                error "$path line $number was run at '$where', not at $crossing"
            }
        }
        set at [string trim [string range $where [string length $crossing] end]]
        lappend rows [dict create figure $figure limit $limit value $worst unit $unit at $at status $status]
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# row names from signoff's printout of the same run, in table order
proc crossings::read_names {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    foreach line [split $text \n] {
        if {[regexp {^row ([A-Za-z0-9_]+), ([^:]+):} $line -> name status]} {
            lappend names [list $name [string trim $status]]
        }
    }
    if {[llength $names] == 0} {
        error "$path names no row"
    }
    return $names
}

# reStructuredText simple table
proc crossings::simple_table {titles rows} {
    set widths {}
    foreach title $titles {
        lappend widths [string length $title]
    }
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }

    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set text [list $rule [format_row $titles $widths] $rule]
    foreach row $rows {
        lappend text [format_row $row $widths]
    }
    lappend text $rule
    return [join $text \n]
}

proc crossings::format_row {cells widths} {
    set padded {}
    foreach cell $cells width $widths {
        lappend padded [format %-*s $width $cell]
    }
    return [string trimright [join $padded "  "]]
}

proc crossings::render {config runs benches} {
    variable blocks
    set corners [read_corners $config]

    set corner_rows {}
    foreach corner $corners {
        dict with corner {
            lappend corner_rows [list $name $process $vdd $temp $res $cap]
        }
    }
    set bench_rows {}
    foreach bench $benches {
        if {![dict exists $blocks $bench]} {
            error "no blocks are known for bench $bench"
        }
        lappend bench_rows [list $bench [dict get $blocks $bench]]
    }

    set result_rows {}
    set missed 0
    foreach corner $corners {
        set crossing [dict get $corner name]
        foreach bench $benches {
            set path [file join $runs $crossing $bench spec table.md]
            set log [file join $runs $crossing $bench.log]
            set rows [read_table $path $crossing]
            set names [read_names $log]
            if {[llength $names] != [llength $rows]} {
                error "$log names [llength $names] rows, $path holds [llength $rows]"
            }
            foreach row $rows named $names {
                lassign $named name printed
                if {$printed ne [dict get $row status]} {
                    error "$log gives $name as '$printed', $path as '[dict get $row status]'"
                }
                dict with row {
                    set shown {}
                    if {$value ne {}} {
                        set shown [string trim "$value $unit"]
                        if {$at ne {}} {
                            append shown " at $at"
                        }
                    }
                    lappend result_rows [list $crossing $bench $name $shown $limit $status]
                    if {![string match met* $status]} {
                        incr missed
                    }
                }
            }
        }
    }

    set text {}
    lappend text ".. generated by make crossings (scripts/crossings.tcl), do not edit" {}
    lappend text "Corner crossings" "================" {}
    lappend text {This file is generated by ``make crossings``. The shortest testbench of
each block is run once at every crossing below, outside CI, and each figure is
judged by signoff against the row of the same name in the sign-off
configuration. A block that has a layout in that configuration is simulated
from its extracted netlist, and the others from their schematics. Where a row
is run at several supplies, its worst value is given with the supply. Mismatch
samples are left out, and a row that gave no figure is listed as not
measured.} {}
    lappend text "Crossings" "---------" {}
    lappend text [simple_table {Crossing Process {vdd (V)} {Temperature (C)} Resistors Capacitors} $corner_rows] {}
    lappend text "Benches" "-------" {}
    lappend text [simple_table {Bench Blocks} $bench_rows] {}
    lappend text "Results" "-------" {}
    lappend text "[llength $result_rows] rows were judged, and $missed of them were not met." {}
    lappend text [simple_table {Crossing Bench Row Value Limit Verdict} $result_rows]
    return "[join $text \n]\n"
}

proc crossings::main {arguments} {
    lassign $arguments command config runs
    switch -- $command {
        names {
            foreach corner [read_corners $config] {
                puts [dict get $corner name]
            }
        }
        table {
            set benches [lrange $arguments 3 end]
            if {$runs eq {} || [llength $benches] == 0} {
                error "usage: crossings.tcl table CONFIG RUNS BENCH..."
            }
            puts -nonewline [render $config $runs $benches]
        }
        default {
            error "usage: crossings.tcl names CONFIG | table CONFIG RUNS BENCH..."
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
