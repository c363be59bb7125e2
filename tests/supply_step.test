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

# DC-started periods at the three supplies of the sequence
proc references {{low 125e-9} {nominal 125e-9} {high 125e-9}} {
    list [list 1.08 $low] [list 1.2 $nominal] [list 1.32 $high]
}

proc figures {segments {references {}}} {
    if {$references eq {}} {
        set references [references]
    }
    supply_step::figures {*}[record $segments] $references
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

# a DC-started run: clk of the given period from 20 ns, as the bench writes it
proc dc_run {path supply period {stop 2e-6}} {
    lassign [record [list [list 0 0 $supply $period {}]] $stop] times clk vdd
    set channel [open $path w]
    puts $channel "time v(clk) v(vdd)"
    foreach t $times c $clk v $vdd {
        puts $channel "$t $c $v"
    }
    close $channel
    return $path
}

# a whole run folder: the record, the three DC-started runs and the pin
proc run_folder {name segments {periods {125e-9 125e-9 125e-9}} {pin 1}} {
    set directory [makeDirectory $name]
    lassign [record $segments] times clk vdd markers
    set channel [open [file join $directory supply_step] w]
    puts $channel "time v(clk) v(vdd) v(seg)"
    foreach t $times c $clk v $vdd m $markers {
        puts $channel "$t $c $v $m"
    }
    close $channel
    foreach offset {-0.12 0 0.12} supply {1.08 1.2 1.32} period $periods {
        dc_run [file join $directory supply_step_dc_$offset] $supply $period
    }
    set channel [open [file join $directory supply_step_pin_pf] w]
    puts $channel $pin
    close $channel
    return $directory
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

test settled-at-new-supply {each step is judged against the DC-started period at its supply} -body {
    set segments [sequence]
    lset segments 1 3 130e-9
    lset segments 3 3 120e-9
    lassign [figures $segments [references 130e-9 125e-9 120e-9]] step
    near $step 0.0
} -result 1

test references-not-swapped {the 1.08 V step is not judged against the 1.32 V period} -body {
    set segments [sequence]
    lset segments 1 3 130e-9
    lset segments 3 3 120e-9
    lassign [figures $segments [references 120e-9 125e-9 130e-9]] step
    expr {$step > 7.0}
} -result 1

test settled-off-reference {a segment that settles 5 % off its DC-started period gives 5 %} -body {
    set segments [sequence]
    lset segments 1 3 [expr {1.05 * 125e-9}]
    lassign [figures $segments] step ripple
    list [near $step 5.0] [near $ripple 0.0]
} -result {1 1}

test settled-fast {a segment settled 3 % fast gives 3 %, not -3 %} -body {
    set segments [sequence]
    lset segments 3 3 [expr {0.97 * 125e-9}]
    lassign [figures $segments] step
    near $step 3.0
} -result 1

test ripple-against-nominal {the ripple is judged against the DC-started period at its centre} -body {
    set segments [sequence]
    lset segments 4 3 [expr {1.03 * 125e-9}]
    lset segments 5 3 [expr {1.04 * 125e-9}]
    lassign [figures $segments] step ripple
    list [near $step 3.0] [near $ripple 4.0]
} -result {1 1}

test ripple-centre {a ripple's supply is its centre, however it is sampled} -body {
    set times {0.20e-6 0.22e-6 0.24e-6 0.25e-6 0.26e-6 0.28e-6 0.30e-6 0.75e-6}
    set supplies [lmap time $times {expr {1.2 + 0.025 * sin(2 * 3.14159265358979 * 1e6 * $time)}}]
    format %.4f [supply_step::segment_supply $times $supplies -1 0 1e-6]
} -result 1.2000

test step-supply-median {a step's supply is the level it holds, not its ramp} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9}
    set supplies {1.2 1.14 1.08 1.08 1.08 1.08 1.08 1.08 1.081}
    supply_step::segment_supply $times $supplies 1 0 1e-8
} -result 1.08

test no-reference-at-supply {a step with no DC-started run at its supply gives no step figure} -body {
    lassign [figures [sequence] [list {1.2 125e-9} {1.32 125e-9}]] step ripple problems
    list $step [near $ripple 0.0] [llength $problems] [string match {*no DC-started period at 1.080 V*} [lindex $problems 0]]
} -result {{} 1 1 1}

test reference-period {a DC-started run gives its supply and period} -body {
    lassign [supply_step::read_reference [dc_run [makeFile {} dc_good] 1.08 122e-9]] supply period
    list $supply [format %.2f [expr {$period * 1e9}]]
} -result {1.08 122.00}

test reference-too-short {a DC-started run with too few periods fails} -body {
    supply_step::read_reference [dc_run [makeFile {} dc_short] 1.2 125e-9 0.9e-6]
} -returnCodes error -match glob -result {*rising edges*fewer than 5}

test reference-drifting {a DC-started run whose period drifts fails} -body {
    set segments [list {0 0 1.2 125e-9 {}} {0 1.25e-6 1.2 130e-9 {}}]
    lassign [record $segments 2e-6] times clk vdd
    supply_step::reference $times $clk $vdd
} -returnCodes error -match glob -result {the frequency moved*}

test reference-supply-moves {a DC-started run whose supply moves fails} -body {
    set segments [list {0 0 1.2 125e-9 {}} {0 1e-6 1.32 125e-9 {}}]
    lassign [record $segments 2e-6] times clk vdd
    supply_step::reference $times $clk $vdd
} -returnCodes error -match glob -result {the supply moves*}

test reference-garbled {a DC-started run with a field that is no number fails} -body {
    set path [dc_run [makeFile {} dc_garbled] 1.2 125e-9]
    set channel [open $path a]
    puts $channel "2.1e-6 1..2 1.2"
    close $channel
    supply_step::read_reference $path
} -returnCodes error -match glob -result {*'1..2' is not a number}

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
    set directory [makeDirectory empty_run]
    set channel [open [file join $directory supply_step_pin_pf] w]
    puts $channel 1
    close $channel
    supply_step::main $directory
} -result 1 -output "supply_step: cannot read [file join [temporaryDirectory] empty_run supply_step]\n"

test garbled-record {a field that is no number is a failure} -body {
    set directory [run_folder garbled_run [sequence]]
    set channel [open [file join $directory supply_step] w]
    puts $channel "time v(clk) v(vdd) v(seg)"
    puts $channel "0 0 1.2 0"
    puts $channel "1e-9 x 1.2 0"
    puts $channel "2e-9 0 1.2 0"
    close $channel
    supply_step::main $directory
} -result 1 -match glob -output "*'x' is not a number*"

test main-prints-figures {a good record prints both figures} -body {
    supply_step::main [run_folder good_run [sequence 2 {1.1} ripple {1.02}]]
} -result 0 -match regexp -output {(supply_step: DC-started period 125\.000 ns at [0-9.]+ V\n){3}supply_step_pct = 10\.0\d\d\nsupply_ripple_pct = 2\.0\d\d\n}

test main-missing-reference {a run folder without the DC-started runs fails} -body {
    set directory [run_folder no_reference_run [sequence]]
    foreach file [glob -directory $directory supply_step_dc_*] {
        file delete $file
    }
    supply_step::main $directory
} -result 1 -output "supply_step: no DC-started run in [file join [temporaryDirectory] no_reference_run]\n"

test main-short-reference {a DC-started run with too few periods fails the bench} -body {
    set directory [run_folder short_reference_run [sequence]]
    dc_run [file join $directory supply_step_dc_0] 1.2 125e-9 0.9e-6
    supply_step::main $directory
} -result 1 -match glob -output {*supply_step_dc_0: * fewer than 5*}

test main-one-reference-missing {a missing reference at one supply leaves the step figure out} -body {
    set directory [run_folder partial_reference_run [sequence]]
    file delete [file join $directory supply_step_dc_0.12]
    supply_step::main $directory
} -result 1 -match glob -output {*no DC-started period at 1.320 V*supply_step: no segment gives supply_step_pct*supply_ripple_pct = 0.0*}

test main-pin-figures {a 2 pF pin prints figures of its own} -body {
    supply_step::main [run_folder pin_run [sequence 3 {1.07}] {125e-9 125e-9 125e-9} 2]
} -result 0 -match regexp -output {supply_step_2pf_pct = 7\.0\d\d\nsupply_ripple_2pf_pct = 0\.0\d\d\n$}

test main-no-pin {a run folder without the pin capacitance fails} -body {
    set directory [run_folder no_pin_run [sequence]]
    file delete [file join $directory supply_step_pin_pf]
    supply_step::main $directory
} -result 1 -match glob -output {supply_step: cannot read *supply_step_pin_pf*}

test main-garbled-pin {a pin capacitance that is no number fails} -body {
    set directory [run_folder garbled_pin_run [sequence]]
    set channel [open [file join $directory supply_step_pin_pf] w]
    puts $channel "2 pF"
    close $channel
    supply_step::main $directory
} -result 1 -output "supply_step: '2 pF' is no pin capacitance\n"

test clock-stops-at-end {a clock that stops for good before the end of the record is caught} -body {
    set segments [sequence]
    lset segments 5 4 {1 1 1 40}
    lassign [figures $segments] step ripple
    list [near $step 0.0] [expr {$ripple > 1000}]
} -result {1 1}

cleanupTests
