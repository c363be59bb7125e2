package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts startup_cycles.tcl]

# waveform: en edge at en_at, clk of period 100 ns from clk_from; low and high
# give clk's share of vdd cycle by cycle, amplitude the ring's
proc waveform {args} {
    array set option {
        en_at 1.0e-6 clk_from 2.0e-6 cycles 30 duty 0.5 vdd 1.2
        ramp 0 low {} high {} amplitude {} stop 6.0e-6
    }
    array set option $args
    set period 100e-9
    set step 1e-9
    set rows {}
    for {set k 0} {$k * $step <= $option(stop) + 1e-15} {incr k} {
        set time [expr {$k * $step}]
        if {$option(ramp)} {
            set vdd [expr {min($option(vdd), $option(vdd) * $time / 5e-6)}]
            set en $vdd
        } else {
            set vdd $option(vdd)
            set en [expr {$time >= $option(en_at) ? $vdd : 0.0}]
        }
        set clk 0.0
        set ring 0.4
        set phase [expr {($time - $option(clk_from)) / $period}]
        if {$phase >= 0 && $phase < $option(cycles)} {
            set cycle [expr {int(floor($phase + 1e-9))}]
            set low_share [expr {$cycle < [llength $option(low)] ? [lindex $option(low) $cycle] : 0.0}]
            set high_share [expr {$cycle < [llength $option(high)] ? [lindex $option(high) $cycle] : 1.0}]
            if {$cycle < [llength $option(amplitude)]} {
                set ring [lindex $option(amplitude) $cycle]
            }
            set within [expr {$phase - floor($phase + 1e-9)}]
            set share [expr {$within < $option(duty) ? $high_share : $low_share}]
            set clk [expr {$share * $vdd}]
        }
        set half [expr {($clk > 0.5 * $vdd ? 0.5 : -0.5) * $ring}]
        lappend rows [list $time $clk $en $vdd [expr {0.12 + $half / 2}] [expr {0.12 - $half / 2}]]
    }
    return $rows
}

proc write_table {rows} {
    set path [makeFile {} startup_enable_test]
    set channel [open $path w]
    puts $channel "time v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.05}
}

test full-swing-from-first-edge {count ends with the first clean cycle} -body {
    near [startup::count [waveform] enable] 11.0
} -result 1

test short-duty {rising edges, not falling ones, bound the cycles} -body {
    near [startup::count [waveform duty 0.3] enable] 11.0
} -result 1

test weak-first-cycles {cycles short of 10 % and 90 % of vdd are not clean} -body {
    near [startup::count [waveform low {0.3 0.3 0.3 0.3 0.3} high {0.8 0.8 0.8 0.8 0.8}] enable] 16.0
} -result 1

test growing-ring {the ring must be within 10 % of its final amplitude} -body {
    near [startup::count [waveform amplitude {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}] enable] 19.0
} -result 1

test supply-ramp {a ramp counts from vdd crossing 1.08 V} -body {
    near [startup::count [waveform ramp 1 clk_from 5.0e-6 stop 9.0e-6] ramp] 6.0
} -result 1

test flat-line {a ring that never starts gives no count} -body {
    startup::count [waveform cycles 0] enable
} -returnCodes error -match glob -result {only 0 clk cycles*}

test too-few-clean {fewer than ten clean cycles give no count; the last edge closes no cycle} -body {
    startup::count [waveform cycles 18 low [lrepeat 10 0.3]] enable
} -returnCodes error -match glob -result {only 7 clean cycles*}

test late-glitch {a weak cycle late in the run restarts the count} -body {
    set low [lrepeat 30 0.0]
    lset low 12 0.2
    near [startup::count [waveform low $low] enable] 24.0
} -result 1

test table-round-trip {a written table reads back} -body {
    near [startup::count [startup::read_table [write_table [waveform]]] enable] 11.0
} -result 1

test missing-file {a missing waveform fails} -body {
    startup::read_table [file join [temporaryDirectory] no_such_file]
} -returnCodes error -match glob -result {cannot read*}

test garbled-number {a field that is not a number fails} -body {
    set rows [waveform stop 1e-7]
    lset rows 5 1 1.2x
    startup::read_table [write_table $rows]
} -returnCodes error -match glob -result {*is not a number}

test nan-field {nan in a waveform fails} -body {
    set rows [waveform stop 1e-7]
    lset rows 7 4 nan
    startup::read_table [write_table $rows]
} -returnCodes error -match glob -result {*'nan' is not a number}

test wrong-columns {a table with other columns fails} -body {
    set path [makeFile "time v(clk)\n0 0\n1e-9 0\n2e-9 0" startup_enable_bad]
    startup::read_table $path
} -returnCodes error -match glob -result {*has columns*}

test no-files {a run folder with no waveform gives a failure} -body {
    startup::main [makeDirectory empty_run]
} -cleanup {
    removeDirectory empty_run
} -result 1 -output "startup: no waveform files in [file join [temporaryDirectory] empty_run]\n"

# clk from explicit high pulses {rise fall} in ns, sampled every 1 ns; en
# falls at en_fall ns when given
proc pulse_rows {pulses stop {en_fall {}}} {
    set rows {}
    for {set k 0} {$k <= $stop} {incr k} {
        set clk 0.0
        foreach pulse $pulses {
            lassign $pulse rise fall
            if {$k >= $rise && $k < $fall} {
                set clk 1.2
            }
        }
        set en [expr {$en_fall ne {} && $k >= $en_fall ? 0.0 : 1.2}]
        lappend rows [list [expr {$k * 1e-9}] $clk $en 1.2 0.2 0.0]
    }
    return $rows
}

# n pulses of period 100 ns from start, high for width ns
proc steady {start n {width 50}} {
    set pulses {}
    for {set k 0} {$k < $n} {incr k} {
        set rise [expr {$start + 100 * $k}]
        lappend pulses [list $rise [expr {$rise + $width}]]
    }
    return $pulses
}

proc near_pair {result overshoot shortest} {
    lassign $result measured_overshoot measured_shortest
    expr {abs($measured_overshoot - $overshoot) < 2.0 && abs($measured_shortest - $shortest) < 2.0}
}

test clean-steady {a steady clock is 0 % fast with 50 % pulses} -body {
    near_pair [startup::cleanness [pulse_rows [steady 200 20] 2300] enable] 0.0 50.0
} -result 1

test clean-double-speed {a first cycle of half the period is 100 % fast} -body {
    set pulses [concat {{100 125}} [steady 150 20]]
    near_pair [startup::cleanness [pulse_rows $pulses 2300] enable] 100.0 25.0
} -result 1

test clean-short-duty {the high phase, not the low one, is the pulse} -body {
    near_pair [startup::cleanness [pulse_rows [steady 200 20 30] 2300] enable] 0.0 30.0
} -result 1

test clean-worst-fast-first {the fastest cycle is found when it comes first} -body {
    set pulses [concat {{100 120} {167 200}} [steady 280 20]]
    near_pair [startup::cleanness [pulse_rows $pulses 2400] enable] 49.3 20.0
} -result 1

test clean-worst-fast-last {the fastest cycle is found when it comes last} -body {
    set pulses [concat {{100 133} {167 200}} [steady 247 20]]
    near_pair [startup::cleanness [pulse_rows $pulses 2400] enable] 49.3 33.0
} -result 1

test clean-shortest-both-orders {the shortest pulse wins in either order} -body {
    set early [concat {{10 30} {110 140}} [steady 210 20]]
    set late [concat {{10 40} {110 130}} [steady 210 20]]
    list [near_pair [startup::cleanness [pulse_rows $early 2300] ramp] 0.0 20.0] \
        [near_pair [startup::cleanness [pulse_rows $late 2300] ramp] 0.0 20.0]
} -result {1 1}

test clean-open-pulse {a pulse cut by the end of the run is left out} -body {
    near_pair [startup::cleanness [pulse_rows [steady 200 20] 2105] enable] 0.0 50.0
} -result 1

test enfall-cut-pulse {an en fall that cuts the last pulse to 15 ns gives 15 %} -body {
    set pulses [concat [steady 100 15] {{1600 1615}}]
    near_pair [startup::cleanness [pulse_rows $pulses 2000 1610] enfall] 0.0 15.0
} -result 1

test enfall-whole-pulse {the last pulse finishing after the en fall is clean} -body {
    set pulses [steady 100 16]
    near_pair [startup::cleanness [pulse_rows $pulses 2000 1610] enfall] 0.0 50.0
} -result 1

test enfall-stuck-high {clk still high at the end of an en fall run fails} -body {
    set pulses [concat [steady 100 15] {{1600 5000}}]
    startup::cleanness [pulse_rows $pulses 2000 1610] enfall
} -returnCodes error -result {clk is not low at the end of the en fall run}

test enfall-after-power-up {en low during a supply rise is no en fall} -body {
    set rows [pulse_rows [concat [steady 100 15] {{1600 1615}}] 2000 1610]
    for {set k 0} {$k < 50} {incr k} {
        lset rows $k 2 0.0
        lset rows $k 3 [expr {1.2 * $k / 50.0}]
    }
    near_pair [startup::cleanness $rows enfall] 0.0 15.0
} -result 1

test enfall-no-fall {an en fall run with en high throughout fails} -body {
    startup::cleanness [pulse_rows [steady 100 16] 2000] enfall
} -returnCodes error -result {no en fall found}

test clean-too-few-edges {a run with fewer than eleven rising edges fails} -body {
    startup::cleanness [pulse_rows [steady 100 5] 1000] enable
} -returnCodes error -match glob -result {only 5 clk rising edges*}

test clean-unknown-kind {an unknown run kind fails} -body {
    startup::cleanness [pulse_rows [steady 100 20] 2200] sideways
} -returnCodes error -result {unknown run kind 'sideways'}

test missing-run-kind {a run folder without the en fall run fails} -setup {
    set directory [makeDirectory partial_run]
    set channel [open [file join $directory startup_enable_0.65] w]
    puts $channel "time v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)"
    foreach row [waveform] {
        puts $channel [join $row " "]
    }
    close $channel
} -body {
    set status [startup::main $directory]
    list $status
} -cleanup {
    removeDirectory partial_run
} -result 1 -match glob -output {*startup: no ramp run in*startup: no enfall run in*}

cleanupTests
