# Period deviation of the supply_step bench.
#
# The bench marks its segments on v(seg): 0 while settling, 1, 2, ... after
# each supply step, and -1 under ripple.  Every clk period that ends inside a
# step segment, the one across the step included, is compared with the
# period of the bench's DC-started run at that segment's supply, and every
# period under ripple with the DC-started period at the ripple's centre.  The
# settling segment is not judged.  Edges are rising crossings of half the
# supply at that instant.

source [file join [file dirname [file normalize [info script]]] .. model measure.tcl]

namespace eval supply_step {
    variable shortest_segment 20e-9
    variable reference_from 0.5e-6
    variable reference_edges 5
    variable reference_drift_pct 0.2
    variable supply_tolerance 2e-3
    variable default_pin_pf 1.0
}

proc supply_step::read_table {path} {
    measure::read_record $path {v(clk) v(vdd) v(seg)}
}

# clk rising edges through half of the supply
proc supply_step::edges {times clk vdd} {
    set difference [lmap c $clk v $vdd {expr {$c - 0.5 * $v}}]
    measure::rising_edges $times $difference 0.0
}

# {supply period} of a DC-started run at constant supply; the ring is held
# at the start, so the period is taken from reference_from to the end, and
# its two halves must agree
proc supply_step::reference {times clk vdd} {
    variable reference_from
    variable reference_edges
    variable reference_drift_pct
    variable supply_tolerance
    set supply [lindex $vdd 0]
    foreach value $vdd {
        if {abs($value - $supply) > $supply_tolerance} {
            error "the supply moves from $supply to $value V in a DC-started run"
        }
    }
    set frequency [measure::settled_frequency [edges $times $clk $vdd] \
        $reference_from [lindex $times end] $reference_edges $reference_drift_pct]
    return [list $supply [expr {1.0 / $frequency}]]
}

proc supply_step::read_reference {path} {
    if {[catch {measure::read_record $path {v(clk) v(vdd)}} columns]} {
        error $columns
    }
    if {[catch {reference {*}$columns} result]} {
        error "$path: $result"
    }
    return $result
}

# period of the reference at supply; references are {supply period} pairs
proc supply_step::reference_at {references supply} {
    variable supply_tolerance
    foreach reference $references {
        lassign $reference level period
        if {abs($level - $supply) <= $supply_tolerance} {
            return $period
        }
    }
    error "no DC-started period at [format %.3f $supply] V"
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

# supply a segment holds: the median for a step, the centre for ripple
proc supply_step::segment_supply {times vdd marker begin end} {
    set first [measure::first_index $times $begin]
    set last [expr {[measure::first_index $times $end] - 1}]
    set values [lsort -real [lrange $vdd $first $last]]
    if {[llength $values] == 0} {
        error "no samples from $begin to $end s"
    }
    if {$marker < 0} {
        return [expr {0.5 * ([lindex $values 0] + [lindex $values end])}]
    }
    return [lindex $values [expr {[llength $values] / 2}]]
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
proc supply_step::figures {times clk vdd markers references} {
    set edges [edges $times $clk $vdd]
    set step {}
    set ripple {}
    set failed {}
    set problems {}
    set segments [segments $times $markers]
    set index 0
    foreach segment $segments {
        incr index
        lassign $segment marker begin end
        if {$marker == 0} {
            continue
        }
        if {$marker > 0} {
            set kind step
        } elseif {$marker == -1} {
            set kind ripple
        } else {
            error "unknown segment marker $marker"
        }
        set where "segment $marker at [format %.4g $begin] s"
        set supply [segment_supply $times $vdd $marker $begin $end]
        if {[catch {reference_at $references $supply} reference]} {
            lappend problems "$where: $reference"
            lappend failed $kind
            continue
        }
        set periods [periods $edges $begin $end]
        if {[llength $periods] == 0} {
            lappend problems "$where: no clk period ends in it"
            lappend failed $kind
            continue
        }

        # clk stopped before the end of the record: the open interval is at
        # least as long as the period it begins
        if {$index == [llength $segments]} {
            set open [expr {$end - [lindex $periods end 1]}]
            if {$open > $reference} {
                lappend periods [list [lindex $periods end 1] $end]
            }
        }

        set deviation [deviation $periods $reference]
        set current [set $kind]
        set $kind [expr {$current eq {} ? $deviation : max($current, $deviation)}]
    }
    if {"step" in $failed} {
        set step {}
    }
    if {"ripple" in $failed} {
        set ripple {}
    }
    return [list $step $ripple $problems]
}

# figure names; a pin capacitance other than the default gives names of its own
proc supply_step::figure_names {pin_pf} {
    variable default_pin_pf
    if {![measure::is_number $pin_pf] || $pin_pf <= 0.0} {
        error "'$pin_pf' is no pin capacitance"
    }
    if {abs($pin_pf - $default_pin_pf) < 1e-9} {
        return {supply_step_pct supply_ripple_pct}
    }
    set pin [string map {. p} [format %g $pin_pf]]
    return [list supply_step_${pin}pf_pct supply_ripple_${pin}pf_pct]
}

proc supply_step::read_pin {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    figure_names $text
}

proc supply_step::main {directory} {
    if {[catch {read_pin [file join $directory supply_step_pin_pf]} names]} {
        puts "supply_step: $names"
        return 1
    }
    set path [file join $directory supply_step]
    if {[catch {read_table $path} columns]} {
        puts "supply_step: $columns"
        return 1
    }
    set files [lsort [glob -nocomplain -directory $directory supply_step_dc_*]]
    if {[llength $files] == 0} {
        puts "supply_step: no DC-started run in $directory"
        return 1
    }
    set references {}
    foreach file $files {
        if {[catch {read_reference $file} reference]} {
            puts "supply_step: $reference"
            return 1
        }
        lassign $reference supply period
        puts [format "supply_step: DC-started period %.3f ns at %.3f V" [expr {$period * 1e9}] $supply]
        lappend references $reference
    }
    lassign $columns times clk vdd markers
    if {[catch {figures $times $clk $vdd $markers $references} result]} {
        puts "supply_step: no figures ($result)"
        return 1
    }
    lassign $result step ripple problems
    set status 0
    foreach problem $problems {
        puts "supply_step: $problem"
    }
    foreach name $names value [list $step $ripple] {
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
