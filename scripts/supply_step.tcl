# Period deviation of the supply_step bench.
#
# The bench marks its segments on v(seg): 0 while settling, 1, 2, ... after
# each supply step, and -1 under ripple.  A step segment's settled period is
# the mean of its last few periods, and every clk period that ends inside the
# segment, the one across the step included, is compared with it.  The ripple
# segment is compared with the settled period of the segment before it, which
# holds the ripple's mean supply.  Edges are rising crossings of half the
# supply at that instant.

source [file join [file dirname [file normalize [info script]]] .. model measure.tcl]

namespace eval supply_step {
    variable settled_periods 4
    variable shortest_segment 20e-9
}

proc supply_step::read_table {path} {
    measure::read_record $path {v(clk) v(vdd) v(seg)}
}

# {marker begin end} for each run of one marker value, in time order; the
# marker's own transitions pass through other values for a nanosecond or so,
# so runs shorter than shortest_segment are dropped
proc supply_step::segments {times markers} {
    variable shortest_segment
    set runs {}
    set current {}
    set begin {}
    foreach time $times marker $markers {
        set value [expr {round($marker)}]
        if {$value ne $current} {
            if {$current ne {}} {
                lappend runs [list $current $begin $time]
            }
            set current $value
            set begin $time
        }
    }
    if {$current ne {}} {
        lappend runs [list $current $begin [lindex $times end]]
    }
    set segments {}
    foreach run $runs {
        lassign $run marker begin end
        if {$end - $begin >= $shortest_segment} {
            lappend segments $run
        }
    }
    return $segments
}

# clk rising edges through half of the supply
proc supply_step::edges {times clk vdd} {
    set difference [lmap c $clk v $vdd {expr {$c - 0.5 * $v}}]
    measure::rising_edges $times $difference 0.0
}

# periods {start end} whose end edge lies in the window; the first one
# starts at the last edge before the window
proc supply_step::periods {edges begin end} {
    set periods {}
    set previous {}
    foreach edge $edges {
        if {$edge > $begin && $edge <= $end && $previous ne {}} {
            lappend periods [list $previous $edge]
        }
        if {$edge > $end} {
            break
        }
        set previous $edge
    }
    return $periods
}

proc supply_step::settled_period {periods} {
    variable settled_periods
    if {[llength $periods] < $settled_periods + 1} {
        error "[llength $periods] clk periods, too few for a settled period"
    }
    set last [lrange $periods end-[expr {$settled_periods - 1}] end]
    set first_edge [lindex $last 0 0]
    set last_edge [lindex $last end 1]
    return [expr {($last_edge - $first_edge) / double($settled_periods)}]
}

# largest deviation in % of any period from the reference period
proc supply_step::deviation {periods reference} {
    set largest 0.0
    foreach period $periods {
        lassign $period start end
        set largest [expr {max($largest, 100.0 * abs(($end - $start) - $reference) / $reference)}]
    }
    return $largest
}

# returns {step_pct ripple_pct problems}; a figure is empty where a segment
# of its kind gave none, and problems says why
proc supply_step::figures {times clk vdd markers} {
    set edges [edges $times $clk $vdd]
    set step {}
    set ripple {}
    set failed {}
    set problems {}
    set previous_settled {}
    foreach segment [segments $times $markers] {
        lassign $segment marker begin end
        set periods [periods $edges $begin $end]
        set where "segment $marker at [format %.4g $begin] s"
        if {$marker >= 0} {
            if {[catch {settled_period $periods} settled]} {
                lappend problems "$where: $settled"
                lappend failed step
                set previous_settled {}
                continue
            }
            if {$marker > 0} {
                set deviation [deviation $periods $settled]
                set step [expr {$step eq {} ? $deviation : max($step, $deviation)}]
            }
            set previous_settled $settled
        } elseif {$marker == -1} {
            if {$previous_settled eq {} || [llength $periods] == 0} {
                lappend problems "$where: no settled period before it or no clk period in it"
                lappend failed ripple
                continue
            }
            set deviation [deviation $periods $previous_settled]
            set ripple [expr {$ripple eq {} ? $deviation : max($ripple, $deviation)}]
        } else {
            error "unknown segment marker $marker"
        }
    }
    if {"step" in $failed} {
        set step {}
    }
    if {"ripple" in $failed} {
        set ripple {}
    }
    return [list $step $ripple $problems]
}

proc supply_step::main {directory} {
    set path [file join $directory supply_step]
    if {[catch {read_table $path} columns]} {
        puts "supply_step: $columns"
        return 1
    }
    lassign $columns times clk vdd markers
    if {[catch {figures $times $clk $vdd $markers} result]} {
        puts "supply_step: no figures ($result)"
        return 1
    }
    lassign $result step ripple problems
    set status 0
    foreach problem $problems {
        puts "supply_step: $problem"
    }
    foreach name {supply_step_pct supply_ripple_pct} value [list $step $ripple] {
        if {$value eq {}} {
            puts "supply_step: no segment gives $name"
            set status 1
        } else {
            puts "$name = [format %.3f $value]"
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set directory [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    exit [supply_step::main $directory]
}
