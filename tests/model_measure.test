package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model measure.tcl]

# sampled square-ish clock: 0 to 1.2 V, period and high time given, linear
# edges 2 ns long, starting low at t = 0
proc clock_record {period high stop step} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        set phase [expr {fmod($time, $period)}]
        if {$phase < 2e-9} {
            set value [expr {1.2 * $phase / 2e-9}]
        } elseif {$phase < $high} {
            set value 1.2
        } elseif {$phase < $high + 2e-9} {
            set value [expr {1.2 * (1.0 - ($phase - $high) / 2e-9)}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test edges-known-times {rising edges of a 125 ns clock sit 1 ns into each period} -body {
    lassign [clock_record 125e-9 60e-9 1e-6 0.25e-9] times values
    set edges [measure::rising_edges $times $values 0.6]
    list [llength $edges] [format %.4g [lindex $edges 0]] [format %.4g [lindex $edges 3]]
} -result {8 1e-09 3.76e-07}

test edges-not-falling {a falling edge is not taken: a mirrored clock rises at the high time} -body {
    lassign [clock_record 125e-9 60e-9 0.3e-6 0.25e-9] times values
    set inverted [lmap value $values {expr {1.2 - $value}}]
    format %.4g [lindex [measure::rising_edges $times $inverted 0.6] 0]
} -result 6.1e-08

test window-frequency {8 MHz from the edges inside a window} -body {
    lassign [clock_record 125e-9 60e-9 2e-6 0.25e-9] times values
    set edges [measure::rising_edges $times $values 0.6]
    format %.6g [measure::window_frequency $edges 0.3e-6 1.5e-6 5]
} -result 8e+06

test window-frequency-half {a 250 ns clock gives 4 MHz, not 8} -body {
    lassign [clock_record 250e-9 120e-9 3e-6 0.25e-9] times values
    set edges [measure::rising_edges $times $values 0.6]
    format %.6g [measure::window_frequency $edges 0.2e-6 2.8e-6 5]
} -result 4e+06

test window-too-few {a window with too few edges gives no figure} -body {
    lassign [clock_record 250e-9 120e-9 3e-6 0.25e-9] times values
    set edges [measure::rising_edges $times $values 0.6]
    measure::window_frequency $edges 0.2e-6 0.9e-6 5
} -returnCodes error -match glob -result {3 rising edges from*fewer than 5}

test window-flat {a flat line has no edges} -body {
    measure::window_frequency [measure::rising_edges {0 1e-6 2e-6} {0.6 0.6 0.6} 0.6] 0 2e-6 2
} -returnCodes error -match glob -result {0 rising edges*}

test record-read {a wrdata record is read} -body {
    set path [write_file record.txt " time v(clk)\n 0.0 0.0\n 1e-9 0.6\n 2e-9 1.2\n"]
    measure::read_record $path v(clk)
} -result {{0.0 1e-9 2e-9} {0.0 0.6 1.2}}

test record-missing {a missing record fails} -body {
    measure::read_record [file join [temporaryDirectory] none.txt] v(clk)
} -returnCodes error -match glob -result {cannot read*}

test record-columns {a record of another vector fails} -body {
    set path [write_file other.txt " time v(out)\n 0.0 0.0\n 1e-9 0.6\n 2e-9 1.2\n"]
    measure::read_record $path v(clk)
} -returnCodes error -match glob -result {*has columns 'time v(out)'*}

test record-garbled {a garbled line fails} -body {
    set path [write_file garbled.txt " time v(clk)\n 0.0 0.0\n 1e-9 0.6.1\n 2e-9 1.2\n"]
    measure::read_record $path v(clk)
} -returnCodes error -match glob -result {*line 3: '0.6.1' is not a number}

test record-nan {a sample that is not a number fails} -body {
    set path [write_file nan.txt " time v(clk)\n 0.0 0.0\n 1e-9 nan\n 2e-9 1.2\n"]
    measure::read_record $path v(clk)
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test record-backwards {a record that goes back in time fails} -body {
    set path [write_file backwards.txt " time v(clk)\n 0.0 0.0\n 2e-9 0.6\n 1e-9 1.2\n"]
    measure::read_record $path v(clk)
} -returnCodes error -match glob -result {*goes back in time}

test columns-read {a spectrum table is read by column} -body {
    set path [write_file spectrum.txt " frequency spread_db held_db\n 0 -60 -61\n 476.8 -50 -51\n"]
    measure::read_columns $path {frequency spread_db held_db}
} -result {{0 476.8} {-60 -50} {-61 -51}}

test columns-missing {a missing table fails} -body {
    measure::read_columns [file join [temporaryDirectory] none.txt] {frequency spread_db held_db}
} -returnCodes error -match glob -result {cannot read*}

test columns-garbled {a field that is not a number fails} -body {
    set path [write_file garbled.txt " frequency spread_db held_db\n 0 -60 -61\n 476.8 nan -51\n"]
    measure::read_columns $path {frequency spread_db held_db}
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test columns-short {a short line fails} -body {
    set path [write_file short.txt " frequency spread_db held_db\n 0 -60 -61\n 476.8 -51\n"]
    measure::read_columns $path {frequency spread_db held_db}
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

# rising edges of a clock at frequency from start to start + 1 / frequency
# times count, then at frequency times ratio
proc drifting_edges {frequency count ratio more} {
    set edges {}
    set time 0.0
    for {set i 0} {$i < $count} {incr i} {
        lappend edges $time
        set time [expr {$time + 1.0 / $frequency}]
    }
    for {set i 0} {$i < $more} {incr i} {
        lappend edges $time
        set time [expr {$time + 1.0 / ($frequency * $ratio)}]
    }
    return $edges
}

test settled-steady {a steady 8 MHz clock is settled and gives 8 MHz} -body {
    lassign [clock_record 125e-9 60e-9 2e-6 0.25e-9] times values
    set edges [measure::rising_edges $times $values 0.6]
    format %.6g [measure::settled_frequency $edges 0.3e-6 1.6e-6 4 0.05]
} -result 8e+06

test settled-half {a steady 4 MHz clock gives 4 MHz, not 8} -body {
    set edges [drifting_edges 4e6 20 1.0 0]
    format %.6g [measure::settled_frequency $edges 0.1e-6 4.1e-6 4 0.05]
} -result 4e+06

test settled-rising {a clock 0.1 % faster in the second half is not settled} -body {
    measure::settled_frequency [drifting_edges 8e6 10 1.001 10] 0.0 2.4e-6 4 0.05
} -returnCodes error -match glob -result {the frequency moved by +0.1* %*more than 0.05 %}

test settled-falling {a clock 0.1 % slower in the second half is not settled} -body {
    measure::settled_frequency [drifting_edges 8e6 10 0.999 10] 0.0 2.4e-6 4 0.05
} -returnCodes error -match glob -result {the frequency moved by -0.1* %*more than 0.05 %}

test settled-within {a move of 0.02 % passes a tolerance of 0.05 %} -body {
    format %.4g [measure::settled_frequency [drifting_edges 8e6 10 1.0002 10] 0.0 2.4e-6 4 0.05]
} -result 8.001e+06

test settled-stopped {a clock that stops in the second half gives no figure} -body {
    measure::settled_frequency [drifting_edges 8e6 10 1.0 0] 0.0 2.4e-6 4 0.05
} -returnCodes error -match glob -result {*rising edges from 1.2e-06 to 2.4e-06 s, fewer than 4}

test settled-garbled {an edge that is not a time fails, wherever it lies} -body {
    list [catch {measure::settled_frequency {0 1.25e-7 x 3.75e-7 5e-7 6.25e-7 7.5e-7 8.75e-7 1e-6} 0.0 1.0e-6 4 0.05} message] $message
} -result {1 {rising edge 'x' is not a time}}

test settled-none {a run with no edges gives no figure} -body {
    measure::settled_frequency {} 1.2e-6 2.5e-6 4 0.05
} -returnCodes error -result {0 rising edges from 1.2e-06 to 1.85e-06 s, fewer than 4}

test pushing-known {8.0, 8.1 and 8.2 MHz give 0.2 / 8.1 of pushing, in either order} -body {
    list [format %.4f [measure::pushing_pct {{1.08 8.0e6} {1.20 8.1e6} {1.32 8.2e6}} 1.20]] \
        [format %.4f [measure::pushing_pct {{1.08 8.2e6} {1.20 8.1e6} {1.32 8.0e6}} 1.20]] \
        [format %.4f [measure::pushing_pct {{1.32 8.2e6} {1.08 8.0e6} {1.2 8.1e6}} 1.20]]
} -result [lrepeat 3 [format %.4f [expr {100.0 * 0.2 / 8.1}]]]

test pushing-peak {the extremes are taken wherever they lie, against the 1.20 V point} -body {
    list [format %.4f [measure::pushing_pct {{1.08 8.0e6} {1.20 8.4e6} {1.32 8.1e6}} 1.20]] \
        [format %.4f [measure::pushing_pct {{1.08 8.1e6} {1.20 8.4e6} {1.32 8.0e6}} 1.20]]
} -result [lrepeat 2 [format %.4f [expr {100.0 * 0.4 / 8.4}]]]

test pushing-no-reference {supply points without 1.20 V give no pushing} -body {
    measure::pushing_pct {{1.08 8.0e6} {1.32 8.2e6}} 1.20
} -returnCodes error -result {no supply point at 1.20 V}

test pushing-garbled {a frequency that is not a number fails} -body {
    measure::pushing_pct {{1.08 8.0e6} {1.20 nan} {1.32 8.2e6}} 1.20
} -returnCodes error -result {supply point '1.20 nan' is not a supply and a frequency}

test pushing-missing {a supply point without its frequency fails} -body {
    measure::pushing_pct {{1.08 8.0e6} {1.20} {1.32 8.2e6}} 1.20
} -returnCodes error -result {supply point '1.20' is not a supply and a frequency}

test pushing-one {one supply point gives no pushing} -body {
    measure::pushing_pct {{1.20 8.1e6}} 1.20
} -returnCodes error -result {1 supply points give no pushing}

cleanupTests
