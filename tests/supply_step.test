package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts supply_step.tcl]

# a supply_step record: each segment is {marker begin vdd period factors},
# where period is its settled clk period and factors scale the first periods
# that end inside it; the record runs to stop, sampled every nanosecond, clk
# edges are 4 ns linear ramps centred on the edge times, and the marker
# passes through its neighbour's values for 2 ns at each change
proc record {segments {stop 12e-6}} {
    set begins [lmap segment $segments {lindex $segment 1}]
    set edges {}
    set counts [lrepeat [llength $segments] 0]
    set time 20e-9
    while {$time < $stop} {
        lappend edges $time
        set index [segment_at $begins $time]
        set period [lindex $segments $index 3]
        set next [segment_at $begins [expr {$time + $period}]]
        if {$next != $index} {
            set index $next
            set period [lindex $segments $index 3]
        }
        set factors [lindex $segments $index 4]
        set count [lindex $counts $index]
        if {$count < [llength $factors]} {
            set period [expr {$period * [lindex $factors $count]}]
        }
        lset counts $index [expr {$count + 1}]
        set time [expr {$time + $period}]
    }

    set times {}
    set clk {}
    set vdd {}
    set markers {}
    set edge 0
    for {set k 0} {$k * 1e-9 <= $stop} {incr k} {
        set time [expr {$k * 1e-9}]
        while {$edge + 1 < [llength $edges] && [lindex $edges [expr {$edge + 1}]] <= $time} {
            incr edge
        }
        set index [segment_at $begins $time]
        set supply [lindex $segments $index 2]
        set start [lindex $edges $edge]
        set length [expr {[lindex $edges [expr {min($edge + 1, [llength $edges] - 1)}]] - $start}]
        set next_start [lindex $edges [expr {min($edge + 1, [llength $edges] - 1)}]]
        set rise [expr {min(1.0, max(0.0, ($time - $start) / 4e-9 + 0.5))}]
        set rise_next [expr {min(1.0, max(0.0, ($time - $next_start) / 4e-9 + 0.5))}]
        set fall [expr {min(1.0, max(0.0, ($time - $start - 0.5 * $length) / 4e-9 + 0.5))}]
        set level [expr {max($rise - $fall, $rise_next)}]
        set marker [lindex $segments $index 0]
        if {$index > 0 && $time - [lindex $begins $index] < 2e-9} {
            set marker [expr {[lindex $segments [expr {$index - 1}] 0] + 0.6}]
        }
        lappend times $time
        lappend clk [expr {$level * $supply}]
        lappend vdd $supply
        lappend markers $marker
    }
    return [list $times $clk $vdd $markers]
}

proc segment_at {begins time} {
    set index 0
    for {set k 0} {$k < [llength $begins]} {incr k} {
        if {$time >= [lindex $begins $k]} {
            set index $k
        }
    }
    return $index
}

proc figures {segments} {
    supply_step::figures {*}[record $segments]
}

proc near {value expected} {
    expr {$value ne {} && abs($value - $expected) < 0.2}
}

# four steps and the ripple, 125 ns settled everywhere
proc sequence {args} {
    array set factor {1 {} 2 {} 3 {} 4 {} ripple {}}
    array set factor $args
    list [list 0 0 1.2 125e-9 {}] \
        [list 1 2e-6 1.08 125e-9 $factor(1)] \
        [list 2 4e-6 1.2 125e-9 $factor(2)] \
        [list 3 6e-6 1.32 125e-9 $factor(3)] \
        [list 4 8e-6 1.2 125e-9 $factor(4)] \
        [list -1 10e-6 1.2 125e-9 $factor(ripple)]
}

test steady-clock {a clock that ignores the steps deviates by nothing} -body {
    lassign [figures [sequence]] step ripple problems
    list [near $step 0.0] [near $ripple 0.0] $problems
} -result {1 1 {}}

test long-period {one period 10 % long after a step gives 10 %} -body {
    lassign [figures [sequence 2 {1.1}]] step ripple
    list [near $step 10.0] [near $ripple 0.0]
} -result {1 1}

test twice-as-long {20 % is not read as 10 %} -body {
    lassign [figures [sequence 3 {1.2}]] step
    near $step 20.0
} -result 1

test short-period {a short period counts as much as a long one} -body {
    lassign [figures [sequence 1 {0.92}]] step
    near $step 8.0
} -result 1

test worst-step-in-either-order {the largest step deviation wins, wherever it is} -body {
    lassign [figures [sequence 1 {1.06} 4 {0.91}]] first
    lassign [figures [sequence 1 {0.91} 4 {1.06}]] second
    list [near $first 9.0] [near $second 9.0]
} -result {1 1}

test ripple-apart-from-steps {ripple deviations go to their own figure} -body {
    lassign [figures [sequence ripple {1.03 0.97 1.03 0.97} 2 {1.015}]] step ripple
    list [near $step 1.5] [near $ripple 3.0]
} -result {1 1}

test settled-at-new-supply {each step is judged against its own settled period} -body {
    set segments [sequence]
    lset segments 3 3 130e-9
    lset segments 4 3 125e-9
    lassign [figures $segments] step
    near $step 0.0
} -result 1

test ripple-against-segment-before {the ripple's reference is the settled period before it} -body {
    set segments [sequence]
    lset segments 5 3 [expr {1.04 * 125e-9}]
    lassign [figures $segments] step ripple
    near $ripple 4.0
} -result 1

test marker-transitions {the marker's passage through other values makes no segment} -body {
    llength [supply_step::segments {*}[lmap index {0 3} {lindex [record [sequence]] $index}]]
} -result 6

test clock-stops {a step after which clk stops gives no step figure} -body {
    set segments [sequence]
    lset segments 2 3 3e-6
    lassign [figures $segments] step ripple problems
    list $step [llength $problems]
} -result {{} 1}

test stop-within-window {a clock that stops and restarts inside a window is caught} -body {
    lassign [figures [sequence 1 {12.0}]] step
    expr {$step > 1000}
} -result 1

test missing-file {no record is a failure} -body {
    supply_step::main [makeDirectory empty_run]
} -result 1 -output "supply_step: cannot read [file join [temporaryDirectory] empty_run supply_step]\n"

test garbled-record {a field that is no number is a failure} -body {
    set directory [makeDirectory garbled_run]
    set channel [open [file join $directory supply_step] w]
    puts $channel "time v(clk) v(vdd) v(seg)"
    puts $channel "0 0 1.2 0"
    puts $channel "1e-9 x 1.2 0"
    puts $channel "2e-9 0 1.2 0"
    close $channel
    supply_step::main $directory
} -result 1 -match glob -output "*'x' is not a number*"

test main-prints-figures {a good record prints both figures} -body {
    set directory [makeDirectory good_run]
    lassign [record [sequence 2 {1.1} ripple {1.02}]] times clk vdd markers
    set channel [open [file join $directory supply_step] w]
    puts $channel "time v(clk) v(vdd) v(seg)"
    foreach t $times c $clk v $vdd m $markers {
        puts $channel "$t $c $v $m"
    }
    close $channel
    supply_step::main $directory
} -result 0 -match regexp -output {supply_step_pct = 10\.0\d\d\nsupply_ripple_pct = 2\.0\d\d\n}

cleanupTests
