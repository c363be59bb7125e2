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

proc write_table {rows {name startup_enable_test}} {
    set path [makeFile {} $name]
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

# the count alone, against a DC-started period of 100 ns and a ring
# amplitude of 0.4 V unless given
proc count_of {rows kind {reference {100e-9 0.4}}} {
    lindex [startup::count $rows $kind $reference] 0
}

test full-swing-from-first-edge {count ends with the first clean cycle} -body {
    near [count_of [waveform] enable] 11.0
} -result 1

test short-duty {rising edges, not falling ones, bound the cycles} -body {
    near [count_of [waveform duty 0.3] enable] 11.0
} -result 1

test weak-first-cycles {cycles short of 10 % and 90 % of vdd are not clean} -body {
    near [count_of [waveform low {0.3 0.3 0.3 0.3 0.3} high {0.8 0.8 0.8 0.8 0.8}] enable] 16.0
} -result 1

test growing-ring {the ring must be within 10 % of its final amplitude} -body {
    near [count_of [waveform amplitude {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}] enable] 19.0
} -result 1

test supply-ramp {a ramp counts from vdd crossing 1.08 V} -body {
    near [count_of [waveform ramp 1 clk_from 5.0e-6 stop 9.0e-6] ramp] 6.0
} -result 1

test flat-line {a ring that never starts gives no count} -body {
    count_of [waveform cycles 0] enable
} -returnCodes error -match glob -result {only 0 clk cycles*}

test too-few-clean {fewer than ten clean cycles give no count; the last edge closes no cycle} -body {
    count_of [waveform cycles 18 low [lrepeat 10 0.3]] enable
} -returnCodes error -match glob -result {only 7 clean cycles*}

test late-glitch {a weak cycle late in the run restarts the count} -body {
    set low [lrepeat 30 0.0]
    lset low 12 0.2
    near [count_of [waveform low $low] enable] 24.0
} -result 1

test count-in-reference-periods {the count is converted with the DC-started period, not the run's own} -body {
    list [near [count_of [waveform] enable {50e-9 0.4}] 22.0] \
        [near [count_of [waveform] enable {200e-9 0.4}] 5.5]
} -result {1 1}

test count-reference-amplitude {a ring is settled against the DC-started amplitude} -body {
    set rows [waveform amplitude [lrepeat 8 0.35]]
    list [near [count_of $rows enable {100e-9 0.4}] 19.0] \
        [near [count_of $rows enable {100e-9 0.38}] 11.0]
} -result {1 1}

test count-amplitude-off {a ring 20 % above the DC-started amplitude is never settled} -body {
    count_of [waveform] enable {100e-9 0.5}
} -returnCodes error -result {only 0 clean cycles at the end of the run}

test count-returns-finish {the count ends at the end of the first clean cycle} -body {
    lassign [startup::count [waveform] enable {100e-9 0.4}] cycles finish
    format %.1f [expr {$finish * 1e9}]
} -result 2099.5

test table-round-trip {a written table reads back} -body {
    near [count_of [startup::read_table [write_table [waveform]]] enable] 11.0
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
    startup::main [makeDirectory empty_run] {enable ramp enfall}
} -cleanup {
    removeDirectory empty_run
} -result 1 -output "startup: no waveform files in [file join [temporaryDirectory] empty_run]\n"

# clk from explicit high pulses {rise fall} in ns, sampled every 1 ns, the
# ring swinging 0.4 V with clk; options: en rises at en_rise or falls at
# en_fall ns, the event marker rises at event ns (a seventh column), and the
# first weak pulses have half the ring amplitude
proc pulse_rows {pulses stop args} {
    array set option {en_fall {} en_rise {} event {} weak 0}
    array set option $args
    set weak_until -1
    if {$option(weak) > 0} {
        set weak_until [lindex $pulses [expr {$option(weak) - 1}] 1]
    }
    set rows {}
    for {set k 0} {$k <= $stop} {incr k} {
        set clk 0.0
        foreach pulse $pulses {
            lassign $pulse rise fall
            if {$k >= $rise && $k < $fall} {
                set clk 1.2
            }
        }
        set en 1.2
        if {$option(en_rise) ne {} && $k < $option(en_rise)} {
            set en 0.0
        }
        if {$option(en_fall) ne {} && $k >= $option(en_fall)} {
            set en 0.0
        }
        set swing [expr {$k <= $weak_until ? 0.1 : 0.2}]
        set ringp [expr {$clk > 0.6 ? $swing : 0.0}]
        set ringn [expr {$clk > 0.6 ? 0.0 : $swing}]
        set row [list [expr {$k * 1e-9}] $clk $en 1.2 $ringp $ringn]
        if {$option(event) ne {}} {
            lappend row [expr {$k >= $option(event) ? 1.0 : 0.0}]
        }
        lappend rows $row
    }
    return $rows
}

# n pulses of period ns from start, high for width ns
proc steady {start n {width 50} {period 100}} {
    set pulses {}
    for {set k 0} {$k < $n} {incr k} {
        set rise [expr {$start + $period * $k}]
        lappend pulses [list $rise [expr {$rise + $width}]]
    }
    return $pulses
}

# pulses from start with the given periods in ns, high for half of each
proc periods {start lengths} {
    set pulses {}
    set rise $start
    foreach length $lengths {
        lappend pulses [list $rise [expr {$rise + $length / 2}]]
        set rise [expr {$rise + $length}]
    }
    return $pulses
}

proc near_pair {result overshoot shortest} {
    lassign $result measured_overshoot measured_shortest
    expr {abs($measured_overshoot - $overshoot) < 2.0 && abs($measured_shortest - $shortest) < 2.0}
}

test clean-steady {a steady clock at the DC-started period is 0 % fast with 50 % pulses} -body {
    near_pair [startup::cleanness [pulse_rows [steady 200 20] 2300] enable 100e-9] 0.0 50.0
} -result 1

test clean-double-speed {a first cycle of half the period is 100 % fast} -body {
    set pulses [concat {{100 125}} [steady 150 20]]
    near_pair [startup::cleanness [pulse_rows $pulses 2300] enable 100e-9] 100.0 25.0
} -result 1

test clean-short-duty {the high phase, not the low one, is the pulse} -body {
    near_pair [startup::cleanness [pulse_rows [steady 200 20 30] 2300] enable 100e-9] 0.0 30.0
} -result 1

test clean-against-reference {a clock is judged against the DC-started period, not its own} -body {
    set rows [pulse_rows [steady 200 20] 2300]
    list [near_pair [startup::cleanness $rows enable 110e-9] 10.0 45.5] \
        [near_pair [startup::cleanness $rows enable 90e-9] -10.0 55.6]
} -result {1 1}

test clean-worst-fast-first {the fastest cycle is found when it comes first} -body {
    set pulses [concat {{100 120} {167 200}} [steady 280 20]]
    near_pair [startup::cleanness [pulse_rows $pulses 2400] enable 100e-9] 49.3 20.0
} -result 1

test clean-worst-fast-last {the fastest cycle is found when it comes last} -body {
    set pulses [concat {{100 133} {167 200}} [steady 247 20]]
    near_pair [startup::cleanness [pulse_rows $pulses 2400] enable 100e-9] 49.3 33.0
} -result 1

test clean-shortest-both-orders {the shortest pulse wins in either order} -body {
    set early [concat {{10 30} {110 140}} [steady 210 20]]
    set late [concat {{10 40} {110 130}} [steady 210 20]]
    list [near_pair [startup::cleanness [pulse_rows $early 2300] ramp 100e-9] 0.0 20.0] \
        [near_pair [startup::cleanness [pulse_rows $late 2300] ramp 100e-9] 0.0 20.0]
} -result {1 1}

test clean-open-pulse {a pulse cut by the end of the run is left out} -body {
    near_pair [startup::cleanness [pulse_rows [steady 200 20] 2105] enable 100e-9] 0.0 50.0
} -result 1

test enfall-cut-pulse {an en fall that cuts the last pulse to 15 ns gives 15 %} -body {
    set pulses [concat [steady 100 15] {{1600 1615}}]
    near_pair [startup::cleanness [pulse_rows $pulses 2000 en_fall 1610] enfall 100e-9] 0.0 15.0
} -result 1

test enfall-whole-pulse {the last pulse finishing after the en fall is clean} -body {
    set pulses [steady 100 16]
    near_pair [startup::cleanness [pulse_rows $pulses 2000 en_fall 1610] enfall 100e-9] 0.0 50.0
} -result 1

test enfall-stuck-high {clk still high at the end of an en fall run fails} -body {
    set pulses [concat [steady 100 15] {{1600 5000}}]
    startup::cleanness [pulse_rows $pulses 2000 en_fall 1610] enfall 100e-9
} -returnCodes error -result {clk is not low at the end of the en fall run}

test enfall-after-power-up {en low during a supply rise is no en fall} -body {
    set rows [pulse_rows [concat [steady 100 15] {{1600 1615}}] 2000 en_fall 1610]
    for {set k 0} {$k < 50} {incr k} {
        lset rows $k 2 0.0
        lset rows $k 3 [expr {1.2 * $k / 50.0}]
    }
    near_pair [startup::cleanness $rows enfall 100e-9] 0.0 15.0
} -result 1

test enfall-no-fall {an en fall run with en high throughout fails} -body {
    startup::cleanness [pulse_rows [steady 100 16] 2000] enfall 100e-9
} -returnCodes error -result {no en fall found}

test enfall-release-left-out {pulses of an en fall run before 0.5 us are not judged, later ones are} -body {
    set early [concat {{100 110}} [steady 200 15]]
    set late [concat [steady 100 6] {{700 710}} [steady 800 8]]
    list [near_pair [startup::cleanness [pulse_rows $early 2000 en_fall 1610] enfall 100e-9] 0.0 50.0] \
        [near_pair [startup::cleanness [pulse_rows $late 2000 en_fall 1610] enfall 100e-9] 0.0 10.0]
} -result {1 1}

test enfall-summary-after-edge {an en fall 3 ns after a rising edge lets that pulse finish} -body {
    lassign [startup::enfall_summary [pulse_rows [steady 100 16] 2000 en_fall 1603]] since_rise last later
    list [format %.1f [expr {1e9 * $since_rise}]] [format %.1f [expr {1e9 * $last}]] $later
} -result {3.0 50.0 0}

test enfall-summary-before-edge {an en fall 3 ns before a rising edge with a stretched last pulse} -body {
    set pulses [concat [steady 100 15] {{1600 1957}}]
    lassign [startup::enfall_summary [pulse_rows $pulses 2100 en_fall 1597]] since_rise last later
    list [format %.1f [expr {1e9 * $since_rise}]] [format %.1f [expr {1e9 * $last}]] $later
} -result {97.0 357.0 1}

test enfall-summary-no-edge {an en fall before any clk rising edge has no summary} -body {
    startup::enfall_summary [pulse_rows {{600 650}} 1000 en_fall 300]
} -returnCodes error -result {no clk rising edge before the en fall}

test clean-too-few-pulses {a run with a single clk pulse fails} -body {
    startup::cleanness [pulse_rows [steady 100 1] 1000] enable 100e-9
} -returnCodes error -result {only 1 clk pulses}

test clean-unknown-kind {an unknown run kind fails} -body {
    startup::cleanness [pulse_rows [steady 100 20] 2200] sideways 100e-9
} -returnCodes error -result {unknown run kind 'sideways'}

# the DC-started run

test reference-known {a DC-started run gives its period and ring amplitude} -body {
    lassign [startup::reference [pulse_rows [steady 20 20] 2000]] period amplitude
    list [format %.2f [expr {$period * 1e9}]] [format %.3f $amplitude]
} -result {100.00 0.400}

test reference-skips-release {the cycles before 0.5 us are left out} -body {
    set pulses [concat [periods 20 {60 60 60 60 60 60 60 60}] [steady 500 16]]
    lassign [startup::reference [pulse_rows $pulses 2100]] period
    format %.2f [expr {$period * 1e9}]
} -result 100.00

test reference-too-short {a DC-started run with too few periods fails} -body {
    startup::reference [pulse_rows [steady 20 9] 900]
} -returnCodes error -match glob -result {*rising edges*fewer than 5}

test reference-drifting {a DC-started run whose period drifts fails} -body {
    startup::reference [pulse_rows [periods 20 [concat [lrepeat 12 100] [lrepeat 8 104]]] 2100]
} -returnCodes error -match glob -result {the frequency moved*}

test reference-missing {a missing DC-started run fails} -body {
    startup::read_reference [file join [temporaryDirectory] startup_dc_0.65]
} -returnCodes error -match glob -result {startup_dc_0.65: cannot read*}

test reference-garbled {a DC-started run with a word for a number fails} -body {
    set rows [pulse_rows [steady 20 20] 2000]
    lset rows 30 1 high
    startup::read_reference [write_table $rows startup_dc_0.65]
} -returnCodes error -match glob -result {*'high' is not a number}

# settling after the count

test settling-steady {a clock at the DC-started period after the count settles at 0 %} -body {
    set rows [pulse_rows [steady 200 70] 7150 en_rise 100]
    lassign [startup::count $rows enable {100e-9 0.4}] cycles finish
    list [near $cycles 2.0] [near [startup::settling $rows $finish 100e-9] 0.0]
} -result {1 1}

test settling-drift {a clock still 2 % slow after the count gives 2 %} -body {
    set rows [pulse_rows [periods 200 [concat [lrepeat 30 100] [lrepeat 40 102]]] 7230 en_rise 100]
    lassign [startup::count $rows enable {100e-9 0.4}] cycles finish
    format %.2f [startup::settling $rows $finish 100e-9]
} -result 2.00

test settling-reference {the settling figure is taken against the DC-started period} -body {
    set rows [pulse_rows [steady 200 70] 7150 en_rise 100]
    lassign [startup::count $rows enable {104e-9 0.4}] cycles finish
    format %.2f [startup::settling $rows $finish 104e-9]
} -result 3.85

test settling-worst-both-orders {the largest deviation wins, fast or slow, in either order} -body {
    set results {}
    foreach {first second} {97 102 102 97 98 103 103 98} {
        set lengths [concat [lrepeat 20 100] $first [lrepeat 20 100] $second [lrepeat 29 100]]
        set rows [pulse_rows [periods 200 $lengths] 7250 en_rise 100]
        lassign [startup::count $rows enable {100e-9 0.4}] cycles finish
        lappend results [format %.2f [startup::settling $rows $finish 100e-9]]
    }
    set results
} -result {3.00 3.00 3.00 3.00}

test settling-after-count {cycles before the end of the count are not judged} -body {
    set lengths [concat {60 60 60 60 60} [lrepeat 70 100]]
    set rows [pulse_rows [periods 200 $lengths] 7450 en_rise 100 weak 5]
    lassign [startup::count $rows enable {100e-9 0.4}] cycles finish
    list [format %.2f [expr {$finish * 1e9}]] [format %.2f [startup::settling $rows $finish 100e-9]]
} -result {599.50 0.00}

test settling-short-window {a run that ends less than 4 us after the count gives no figure} -body {
    set rows [pulse_rows [steady 200 40] 4150 en_rise 100]
    lassign [startup::count $rows enable {100e-9 0.4}] cycles finish
    startup::settling $rows $finish 100e-9
} -returnCodes error -result {the run ends 3.85 us after the count, less than 4.00 us}

test settling-clock-stops {a clock that stops after the count is caught} -body {
    set rows [pulse_rows [steady 200 30] 7300 en_rise 100]
    lassign [startup::count $rows enable {100e-9 0.4}] cycles finish
    expr {[startup::settling $rows $finish 100e-9] > 1000}
} -result 1

test ibias-return-count {after a lost reference the count starts at its return} -body {
    set pulses [concat [steady 20 5] [steady 2500 60]]
    set rows [pulse_rows $pulses 9000 event 2000]
    lassign [startup::count $rows ibias {100e-9 0.4}] cycles finish
    list [near $cycles 6.0] [format %.1f [expr {$finish * 1e9}]]
} -result {1 2599.5}

test ibias-no-event {a restart run without its event marker fails} -body {
    startup::count [pulse_rows [steady 20 60] 7000 event 8000] ibias {100e-9 0.4}
} -returnCodes error -result {no ibias start found}

# clk after a vref step

test noref-low {clk that stops within the allowance gives its low level} -body {
    set rows [pulse_rows [steady 20 13] 3000 event 1000]
    startup::clk_without_reference $rows vrefstep
} -result 0.0

test noref-late-pulse {a pulse after the allowance gives the full level} -body {
    set rows [pulse_rows [concat [steady 20 13] {{1600 1650}}] 3000 event 1000]
    startup::clk_without_reference $rows vrefstep
} -result 1.2

test noref-small-level {a small clk level after the allowance is read as it is} -body {
    set rows [pulse_rows [steady 20 13] 3000 event 1000]
    lset rows 2000 1 0.05
    lset rows 1400 1 0.09
    startup::clk_without_reference $rows vrefstep
} -result 0.05

test noref-highest-both-orders {the highest clk after the allowance wins in either order} -body {
    set results {}
    foreach {first second} {0.03 0.05 0.05 0.03} {
        set rows [pulse_rows [steady 20 13] 3000 event 1000]
        lset rows 1800 1 $first
        lset rows 2500 1 $second
        lappend results [startup::clk_without_reference $rows vrefstep]
    }
    set results
} -result {0.05 0.05}

test noref-short-run {a run that ends less than 1 us after the allowance gives no figure} -body {
    startup::clk_without_reference [pulse_rows [steady 20 13] 1800 event 1000] vrefstep
} -returnCodes error -result {the run ends 0.30 us after the window's start, less than 1.00 us}

test noref-from-en-edge {with a reference absent from the start, clk is read from the en edge} -body {
    set rows [pulse_rows {{300 320} {700 710}} 2000 en_rise 500]
    lset rows 1500 1 0.07
    list [startup::clk_without_reference $rows noibias] \
        [startup::clk_without_reference [pulse_rows {{300 320}} 2000 en_rise 500] novref]
} -result {1.2 0.0}

test noref-no-en-edge {a run with a reference absent and no en edge fails} -body {
    startup::clk_without_reference [pulse_rows {} 2000] noibias
} -returnCodes error -result {no enable start found}

test noref-unknown-kind {an unknown run kind fails} -body {
    startup::clk_without_reference [pulse_rows {} 2000 en_rise 500] enable
} -returnCodes error -result {unknown run kind 'enable'}

# run folders

proc write_run {directory name rows} {
    set columns "time v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)"
    if {[llength [lindex $rows 0]] == 7} {
        append columns " v(event)"
    }
    set channel [open [file join $directory $name] w]
    puts $channel $columns
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

test main-judges-against-reference {a run folder gives the count, settling and cleanness figures} -setup {
    set directory [makeDirectory good_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_enable_0.65 [pulse_rows [periods 200 [concat [lrepeat 30 100] [lrepeat 40 101]]] 7190 en_rise 100]
} -body {
    startup::main $directory enable
} -cleanup {
    removeDirectory good_run
} -result 0 -match regexp -output {startup_dc_0.65: DC-started period 100.000 ns, ring amplitude 0.4000 V
startup_enable_0.65: 2.00 cycles
cycles = 2.000
startup_enable_0.65: .*
settling_pct = 1.000
startup_enable_0.65: .*
overshoot_pct = 0.000
short_pulse_pct = 50.000
}

test main-vref-step {a vref step run prints clk after the allowance} -setup {
    set directory [makeDirectory vref_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_vrefstep_0.65 [pulse_rows [concat [steady 20 13] {{1600 1650}}] 3000 event 1000]
} -body {
    startup::main $directory vrefstep
} -cleanup {
    removeDirectory vref_run
} -result 0 -match glob -output {*clk_noref_v = 1.2000
*short_pulse_pct = 50.000
}

test main-missing-reference {a run with no DC-started run at its vtune fails} -setup {
    set directory [makeDirectory no_reference_run]
    write_run $directory startup_dc_0.3 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_enable_0.65 [pulse_rows [steady 200 70] 7150 en_rise 100]
} -body {
    startup::main $directory enable
} -cleanup {
    removeDirectory no_reference_run
} -result 1 -match glob -output {*startup_enable_0.65: no DC-started run at vtune 0.65 V*}

test main-short-reference {a DC-started run with too few periods fails the bench} -setup {
    set directory [makeDirectory short_reference_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 8] 900]
    write_run $directory startup_enable_0.65 [pulse_rows [steady 200 70] 7150 en_rise 100]
} -body {
    startup::main $directory enable
} -cleanup {
    removeDirectory short_reference_run
} -result 1 -match glob -output {startup: startup_dc_0.65: *fewer than 5*startup_enable_0.65: no DC-started run at vtune 0.65 V*}

test main-short-window {a run too short for the settling window prints no settling figure} -setup {
    set directory [makeDirectory short_window_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_enable_0.65 [pulse_rows [steady 200 40] 4150 en_rise 100]
} -body {
    startup::main $directory enable
} -cleanup {
    removeDirectory short_window_run
} -result 0 -match glob -output {*cycles = 2.000
startup_enable_0.65: no settling figure (the run ends 3.85 us after the count, less than 4.00 us)
settling_pct = none
*overshoot_pct = 0.000
short_pulse_pct = 50.000
}

test main-no-count {a run that never starts prints no count and no settling figure} -setup {
    set directory [makeDirectory no_count_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_ramp_0.65 [pulse_rows [steady 200 5] 7000 en_rise 100]
} -body {
    startup::main $directory ramp
} -cleanup {
    removeDirectory no_count_run
} -result 0 -match glob -output {*no count (no ramp start found)
cycles = none
settling_pct = none
*overshoot_pct = 0.000*}

test main-no-pulses {a run with no clk pulse prints no cleanness figures} -setup {
    set directory [makeDirectory no_pulse_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_enfall_0.65 [pulse_rows {} 2000 en_fall 1000]
} -body {
    startup::main $directory enfall
} -cleanup {
    removeDirectory no_pulse_run
} -result 0 -output {startup_dc_0.65: DC-started period 100.000 ns, ring amplitude 0.4000 V
startup_enfall_0.65: no cleanness figures (only 0 clk pulses)
overshoot_pct = none
short_pulse_pct = none
startup_enfall_0.65: no en fall summary (no clk pulse)
}

test main-vref-step-short {a vref step run too short after the allowance prints no clk figure} -setup {
    set directory [makeDirectory vref_short_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_vrefstep_0.65 [pulse_rows [steady 20 13] 1800 event 1000]
} -body {
    startup::main $directory vrefstep
} -cleanup {
    removeDirectory vref_short_run
} -result 0 -match glob -output {*clk_noref_v = none*}

test missing-run-kind {a run folder without the ramp and en fall runs fails} -setup {
    set directory [makeDirectory partial_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_enable_0.65 [pulse_rows [steady 200 70] 7150 en_rise 100]
} -body {
    startup::main $directory {enable ramp enfall}
} -cleanup {
    removeDirectory partial_run
} -result 1 -match glob -output {*startup: no ramp run in*startup: no enfall run in*}

# the en fall sweep

test main-enfall-sweep {every position of the sweep is judged, and a runt in one of them is printed} -setup {
    set directory [makeDirectory sweep_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_enfall_0.65_1 [pulse_rows [steady 100 16] 2000 en_fall 1603]
    write_run $directory startup_enfall_0.65_2 [pulse_rows [concat [steady 100 15] {{1600 1612}}] 2000 en_fall 1598]
    write_run $directory startup_enfall_0.65_10 [pulse_rows [steady 100 15] 2000 en_fall 1540]
} -body {
    startup::main $directory enfall:10
} -cleanup {
    removeDirectory sweep_run
} -result 1 -match glob -output {startup_dc_0.65: *
startup_enfall_0.65_1: fastest cycle 0.0 % above the DC-started frequency, shortest pulse 50.0 % of its period
overshoot_pct = 0.000
short_pulse_pct = 50.000
startup_enfall_0.65_1: en fall 3.0 ns after a clk rising edge, last clk high pulse 50.0 ns (50.0 % of the DC-started period), 0 pulses began after the fall
startup_enfall_0.65_2: *
overshoot_pct = 0.000
short_pulse_pct = 12.000
startup_enfall_0.65_2: en fall 98.0 ns after a clk rising edge, last clk high pulse 12.0 ns (12.0 % of the DC-started period), 1 pulses began after the fall
startup_enfall_0.65_10: *
overshoot_pct = 0.000
short_pulse_pct = 50.000
startup_enfall_0.65_10: en fall 40.0 ns after a clk rising edge, *
startup: no enfall run 3 in *
startup: no enfall run 9 in *
}

test main-enfall-complete {a sweep with every position present passes} -setup {
    set directory [makeDirectory complete_sweep_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    foreach {position fall} {1 1603 2 1640 3 1690} {
        write_run $directory startup_enfall_0.65_$position [pulse_rows [steady 100 16] 2000 en_fall $fall]
    }
} -body {
    startup::main $directory enfall:3
} -cleanup {
    removeDirectory complete_sweep_run
} -result 0 -match glob -output {*startup_enfall_0.65_3: en fall 90.0 ns after a clk rising edge*}

test main-enfall-beyond {a position beyond the count asked fails} -setup {
    set directory [makeDirectory beyond_sweep_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    foreach position {1 2 3} {
        write_run $directory startup_enfall_0.65_$position [pulse_rows [steady 100 16] 2000 en_fall 1640]
    }
} -body {
    startup::main $directory enfall:2
} -cleanup {
    removeDirectory beyond_sweep_run
} -result 1 -match glob -output {*startup: enfall run 3 beyond the 2 asked*}

test main-enfall-unnumbered {an unnumbered en fall run where a sweep is asked fails, and a numbered one where none is} -setup {
    set directory [makeDirectory unnumbered_run]
    write_run $directory startup_dc_0.65 [pulse_rows [steady 20 20] 2000]
    write_run $directory startup_enfall_0.65 [pulse_rows [steady 100 16] 2000 en_fall 1640]
} -body {
    set first [startup::main $directory enfall:1]
    file rename [file join $directory startup_enfall_0.65] [file join $directory startup_enfall_0.65_1]
    list $first [startup::main $directory enfall]
} -cleanup {
    removeDirectory unnumbered_run
} -result {1 1} -match glob -output {*startup_enfall_0.65: unknown run kind
startup: no enfall run in *startup_enfall_0.65_1: unknown run kind
startup: no enfall run in *}

test main-bad-count {a count that is no number or zero fails} -body {
    list [startup::main [temporaryDirectory] {enfall:x}] [startup::main [temporaryDirectory] {enfall:0}]
} -result {1 1} -output "startup: unknown run kind 'enfall:x'\nstartup: no runs asked of kind 'enfall'\n"

test main-no-reference-needed {the runs with a reference missing need no DC-started run} -setup {
    set directory [makeDirectory noref_run]
    write_run $directory startup_noibias_0.65 [pulse_rows {} 4000 en_rise 500]
    set rows [pulse_rows {} 4000 en_rise 500]
    lset rows 3000 1 0.02
    write_run $directory startup_novref_0.65 $rows
} -body {
    startup::main $directory {noibias novref}
} -cleanup {
    removeDirectory noref_run
} -result 0 -output "clk_noref_v = 0.0000\nclk_noref_v = 0.0200\n"

test main-garbled-run {a run with a word for a number fails the bench} -setup {
    set directory [makeDirectory garbled_run]
    set rows [pulse_rows {} 4000 en_rise 500]
    lset rows 3000 1 low
    write_run $directory startup_noibias_0.65 $rows
} -body {
    startup::main $directory noibias
} -cleanup {
    removeDirectory garbled_run
} -result 1 -match glob -output {startup_noibias_0.65: *'low' is not a number*}

test no-kinds {a bench that names no run kind fails} -body {
    startup::main [temporaryDirectory] {}
} -result 1 -output "startup: no run kinds given\n"

test unknown-needed-kind {a bench that names an unknown run kind fails} -body {
    startup::main [temporaryDirectory] {enable sideways}
} -result 1 -output "startup: unknown run kind 'sideways'\n"

cleanupTests
