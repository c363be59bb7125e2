namespace eval duty_csv {
    variable figures {ring_duty_pct skew_pct}
}

# fields of one CSV line, with double-quoted fields
proc duty_csv::split_line {line} {
    set fields {}
    set field {}
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append field \"
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            if {$field ne {}} {
                error "quote inside the unquoted field '$field'"
            }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field {}
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote"
    }
    lappend fields $field
    return $fields
}

# clk duty of every sample from signoff's values.csv, and the netlist it names
proc duty_csv::read_values {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header row,where,value,unit,netlist"
    }
    set samples {}
    set netlists {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {split_line $line} fields]} {
            error "$path line $number: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row ne "clk_duty_range"} {
            continue
        }
        if {![regexp {^typical sample ([0-9]+)$} $where -> sample]} {
            error "$path line $number: '$where' names no typical sample"
        }
        if {![string is double -strict $value] || $unit ne "%"} {
            error "$path line $number: '$value $unit' is no duty in %"
        }
        set sample [scan $sample %d]
        if {[dict exists $samples $sample]} {
            error "$path gives sample $sample twice"
        }
        dict set samples $sample $value
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    if {[dict size $samples] == 0} {
        error "$path holds no clk_duty_range sample"
    }
    return [dict create samples $samples netlists $netlists]
}

# figures a sample's run printed as "name = number"
proc duty_csv::read_figures {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^([a-z_]+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "$path: $name '$value' is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# one row a sample, from 1 to count, with the reason where a figure is missing
proc duty_csv::rows {run count} {
    variable figures
    set values [read_values [file join $run spec values.csv]]
    set samples [dict get $values samples]
    foreach sample [dict keys $samples] {
        if {$sample < 1 || $sample > $count} {
            error "values.csv gives sample $sample, outside 1 to $count"
        }
    }

    set rows {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log [file join $run spec duty_spread typical_sample_$sample run.log]
        set reasons {}
        set clk {}
        if {[dict exists $samples $sample]} {
            set clk [dict get $samples $sample]
        } else {
            lappend reasons "values.csv has no clk duty"
        }
        if {[catch {read_figures $log} printed]} {
            set printed {}
            lappend reasons "no run log"
        }
        set row [list $sample [format_value $clk]]
        foreach name $figures {
            if {[dict exists $printed $name]} {
                lappend row [format_value [dict get $printed $name]]
            } else {
                lappend row {}
                if {$printed ne {}} {
                    lappend reasons "the run printed no $name"
                }
            }
        }
        if {$clk ne {} && [dict exists $printed clk_duty_pct]
                && abs([dict get $printed clk_duty_pct] - $clk) > 1e-3} {
            lappend reasons "the run printed clk_duty_pct [dict get $printed clk_duty_pct] against $clk in values.csv"
        }
        if {[llength $reasons] == 0} {
            lappend row ok
        } else {
            set row [lreplace $row 1 end {} {} {}]
            lappend row "no figure: [join $reasons {; }]"
        }
        lappend rows $row
    }
    return [list $rows [dict get $values netlists]]
}

proc duty_csv::csv_line {fields} {
    set quoted {}
    foreach field $fields {
        if {[regexp {[,"\n]} $field]} {
            set field "\"[string map {\" \"\"} $field]\""
        }
        lappend quoted $field
    }
    return [join $quoted ,]
}

proc duty_csv::format_value {value} {
    if {$value eq {}} {
        return {}
    }
    return [format %.4f $value]
}

# blocks that a run's cells.spice holds as extractions
proc duty_csv::extracted {cells} {
    if {![file readable $cells]} {
        return {}
    }
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {line cell tool} [regexp -all -inline -line {^\* (\S+), extracted by (.+)$} $text] {
        lappend found "$cell extracted by $tool"
    }
    return $found
}

proc duty_csv::render {run count} {
    lassign [rows $run $count] rows netlists
    set values [file join $run spec values.csv]
    set date [clock format [file mtime $values] -format %Y-%m-%d -gmt 1]
    set comment "# generated by scripts/duty_spread_csv.tcl (make duty-spread) from the run of make duty-spread"
    append comment " on $date, $count samples at typical; netlist as signoff reports it in values.csv: [join $netlists {; }]"
    set cells [extracted [file join $run spec duty_spread typical_sample_1 cells.spice]]
    if {[llength $cells] > 0} {
        append comment " (its cells.spice holds [join $cells { and }])"
    }
    set text [list $comment sample,clk_duty_pct,ring_duty_pct,skew_pct,status]
    set failed 0
    foreach row $rows {
        if {[lindex $row end] ne "ok"} {
            incr failed
        }
        lappend text [csv_line $row]
    }
    return [list "[join $text \n]\n" $failed]
}

proc duty_csv::main {arguments} {
    lassign $arguments run count output
    if {$output eq {} || ![string is integer -strict $count] || $count < 1} {
        error "usage: duty_spread_csv.tcl RUN SAMPLES OUTPUT"
    }
    lassign [render $run $count] text failed
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    if {$failed > 0} {
        error "$output: $failed samples have no figure"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {duty_csv::main $::argv} message]} {
        puts stderr "duty_spread_csv: $message"
        exit 1
    }
}
