package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] powerdown.tcl]

proc write_logs {typical slow_cold fast_hot} {
    set directory [makeDirectory logs]
    foreach corner {typical slow_cold fast_hot} {
        file mkdir [file join $directory $corner]
        set text [set $corner]
        if {$text ne "absent"} {
            set channel [open [file join $directory $corner run.log] w]
            puts $channel $text
            close $channel
        }
    }
    return $directory
}

set good "noise\ndisabled_ua = 0.004\nclk_noref_v = 0.0001\n"

test all-hold {three corners inside the bounds} -body {
    powerdown::check [write_logs $good $good $good]
} -cleanup {removeDirectory logs} -result {} -match glob

test current-too-high {a disabled current of 2 uA fails at its corner only} -body {
    powerdown::check [write_logs $good "disabled_ua = 2.0\nclk_noref_v = 0\n" $good]
} -cleanup {removeDirectory logs} -result {{slow_cold: disabled supply current 2.0 uA, above 0.5 uA}}

test current-twice-bound {twice the bound, 1.0 uA at fast_hot, fails there only} -body {
    powerdown::check [write_logs $good $good "disabled_ua = 1.0\nclk_noref_v = 0\n"]
} -cleanup {removeDirectory logs} -result {{fast_hot: disabled supply current 1.0 uA, above 0.5 uA}}

test current-under-bound {0.3 uA at fast_hot holds} -body {
    powerdown::check [write_logs $good $good "disabled_ua = 0.3\nclk_noref_v = 0\n"]
} -cleanup {removeDirectory logs} -result {}

test clk-mid-rail {clk at 0.6 V without a reference fails} -body {
    powerdown::check [write_logs $good $good "disabled_ua = 0.01\nclk_noref_v = 0.6\n"]
} -cleanup {removeDirectory logs} -result {{fast_hot: clk at 0.6 V with no reference, above 0.1 V}}

test negative-current {a negative current is no pass} -body {
    llength [powerdown::check [write_logs "disabled_ua = -1\nclk_noref_v = 0\n" $good $good]]
} -cleanup {removeDirectory logs} -result 1

test missing-log {a corner with no log fails} -body {
    powerdown::check [write_logs $good absent $good]
} -cleanup {removeDirectory logs} -result {{slow_cold: no log at *}} -match glob

test missing-figure {a log without the figure fails} -body {
    powerdown::check [write_logs "disabled_ua = 0.001\n" $good $good]
} -cleanup {removeDirectory logs} -result {{typical: expected one 'clk_noref_v = ...' line, found 0}}

test garbled-figure {a figure that is not a number fails} -body {
    powerdown::check [write_logs $good $good "disabled_ua = nan\nclk_noref_v = 0\n"]
} -cleanup {removeDirectory logs} -result {{fast_hot: disabled_ua is 'nan', not a number}}

cleanupTests
