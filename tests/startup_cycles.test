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

cleanupTests
