# Frequency of a clock record over windows of a staircase, from rising
# crossings of half the supply, interpolated between samples.

namespace eval measure {}

# a plain decimal number; Tcl's own test also takes nan and inf
proc measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# named columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames, as one list a column
proc measure::read_columns {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "$path has columns '$header', expected '$names'"
    }
    set columns [lrepeat [llength $names] {}]
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row_number has [llength $fields] fields"
        }
        set index 0
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $row_number holds '$field', not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    return $columns
}

# time and one vector of a wrdata file
proc measure::read_record {path vector} {
    lassign [read_columns $path [list time $vector]] times values
    set previous -1e99
    set row_number 1
    foreach time $times {
        incr row_number
        if {$time < $previous} {
            error "$path line $row_number goes back in time"
        }
        set previous $time
    }
    return [list $times $values]
}

# times where the record rises through level
proc measure::rising_edges {times values level} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set edges {}
    set time_before [lindex $times 0]
    set value_before [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value_before < $level && $value >= $level} {
            lappend edges [expr {$time_before + ($level - $value_before) * ($time - $time_before) / ($value - $value_before)}]
        }
        set time_before $time
        set value_before $value
    }
    return $edges
}

# mean frequency of the whole cycles between the first and last rising edge
# inside a window; fewer than least_edges edges gives no figure
proc measure::window_frequency {edges start end least_edges} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $end} {
            lappend inside $edge
        }
    }
    set count [llength $inside]
    if {$count < $least_edges} {
        error "$count rising edges from [format %.3g $start] to [format %.3g $end] s, fewer than $least_edges"
    }
    return [expr {($count - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}
