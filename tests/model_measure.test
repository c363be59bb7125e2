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

cleanupTests
