# files that signoff leaves in a run folder, and the CSV lines written from
# them

namespace eval run_files {}

# fields of one CSV line, with double-quoted fields
proc run_files::split_line {line} {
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

proc run_files::csv_line {fields} {
    set quoted {}
    foreach field $fields {
        if {[regexp {[,"\n]} $field]} {
            set field "\"[string map {\" \"\"} $field]\""
        }
        lappend quoted $field
    }
    return [join $quoted ,]
}

# signoff's values.csv as a dict a line, with its line number
proc run_files::read_values {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {split_line [string trim $line]} fields]} {
            error "$path line $number: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        lappend values [dict create line $number row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# blocks that a run's cells.spice holds as extractions, as "CELL extracted by TOOL"
proc run_files::extracted {cells} {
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
