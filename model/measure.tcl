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
            error "$path line $row_number has [llength $fields] fields, not [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $row_number: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    return $columns
}

# the same file as one list a row
proc measure::read_rows {path names} {
    set columns [read_columns $path $names]
    set rows {}
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        lappend rows [lmap column $columns {lindex $column $row}]
    }
    return $rows
}

# time and the given vectors of a wrdata file, a list each
proc measure::read_record {path vectors} {
    set columns [read_columns $path [list time {*}$vectors]]
    set times [lindex $columns 0]
    set previous -1e99
    set row_number 1
    foreach time $times {
        incr row_number
        if {$time < $previous} {
            error "$path line $row_number goes back in time"
        }
        set previous $time
    }
    return $columns
}

# first index whose time is at or after t
proc measure::first_index {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# times where the record rises through level, linear between samples; from
# start on and at most count of them where these are given
proc measure::rising_edges {times values level {start {}} {count {}}} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set edges {}
    set index 1
    if {$start ne {}} {
        set index [expr {max(1, [first_index $times $start])}]
    }
    set last [llength $times]
    for {} {$index < $last && ($count eq {} || [llength $edges] < $count)} {incr index} {
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        if {$before < $level && $after >= $level} {
            set time_before [lindex $times [expr {$index - 1}]]
            set edge [expr {$time_before + ($level - $before) * ([lindex $times $index] - $time_before) / ($after - $before)}]
            if {$start eq {} || $edge >= $start} {
                lappend edges $edge
            }
        }
    }
    return $edges
}

# mean frequency of the whole cycles between the first and last rising edge
# inside a window; fewer than least_edges edges gives no figure
proc measure::window_frequency {edges start end least_edges} {
    set inside {}
    foreach edge $edges {
        if {![is_number $edge]} {
            error "rising edge '$edge' is not a time"
        }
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

# window frequency of a run that must have settled: the two halves of the
# window may differ by at most tolerance_pct, so that a clock still drifting
# or stopped inside the window gives no figure
proc measure::settled_frequency {edges start end least_edges tolerance_pct} {
    set middle [expr {0.5 * ($start + $end)}]
    set first [window_frequency $edges $start $middle $least_edges]
    set second [window_frequency $edges $middle $end $least_edges]
    set whole [window_frequency $edges $start $end $least_edges]
    set drift [expr {100.0 * ($second - $first) / $whole}]
    if {abs($drift) > $tolerance_pct} {
        error [format "the frequency moved by %+.3f %% from the first half of the window at %.3g s to the second, more than %g %%" \
            $drift $start $tolerance_pct]
    }
    return $whole
}

# supply pushing as the supply bench defines it: highest less lowest
# frequency over the points, in % of the frequency at the reference supply;
# points are {vdd frequency} pairs
proc measure::pushing_pct {points reference} {
    if {[llength $points] < 2} {
        error "[llength $points] supply points give no pushing"
    }
    set nominal {}
    foreach point $points {
        lassign $point vdd frequency
        if {[llength $point] != 2 || ![is_number $vdd] || ![is_number $frequency] || $frequency <= 0.0} {
            error "supply point '$point' is not a supply and a frequency"
        }
        if {abs($vdd - $reference) < 1e-6} {
            set nominal $frequency
        }
    }
    if {$nominal eq {}} {
        error "no supply point at $reference V"
    }
    set frequencies [lsort -real [lmap point $points {lindex $point 1}]]
    return [expr {100.0 * ([lindex $frequencies end] - [lindex $frequencies 0]) / $nominal}]
}
