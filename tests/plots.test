package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts plots.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc scratch {name} {
    file join [configure -tmpdir] plots $name
}

set columns {corner vtune_v freq_mhz status}

test results-skip-counted {rows whose status is not ok are left out and counted} -body {
    set path [write_file [scratch vtune.csv] "# sweep\ncorner,vtune_v,freq_mhz,status\ntypical,0.3,10.05,ok\ntypical,0.4,,no_oscillation\nfast_hot,0.3,10.54,ok\n"]
    lassign [plots::read_results $path $columns] rows skipped
    list [llength $rows] $skipped [dict get [lindex $rows 1] corner] [dict get [lindex $rows 1] freq_mhz]
} -result {2 1 fast_hot 10.54}

test results-missing {a missing results file fails} -body {
    plots::read_results [scratch absent.csv] $columns
} -returnCodes error -match glob -result {cannot read *absent.csv}

test results-garbled {no comment line, a wrong header, a short row or a word for a number fails} -body {
    set results {}
    foreach text {
        "corner,vtune_v,freq_mhz,status\ntypical,0.3,10.05,ok\n"
        "# sweep\ncorner,vdd_v,freq_mhz,status\ntypical,0.3,10.05,ok\n"
        "# sweep\ncorner,vtune_v,freq_mhz,status\ntypical,0.3,ok\n"
        "# sweep\ncorner,vtune_v,freq_mhz,status\ntypical,0.3,ten,ok\n"
        "# sweep\ncorner,vtune_v,freq_mhz,status\ntypical,0.3,,failed\n"
    } {
        lappend results [catch {plots::read_results [write_file [scratch garbled.csv] $text] $columns}]
    }
    set results
} -result {1 1 1 1 1}

test table-known {a table of numbers is read row by row} -body {
    set path [write_file [scratch spectrum.csv] "# record\nfreq_mhz,held_dbc,spread_dbc\n8.0,-60.5,-12.25\n8.1,0.00,-4.5\n"]
    plots::read_table $path {freq_mhz held_dbc spread_dbc}
} -result {{8.0 -60.5 -12.25} {8.1 0.00 -4.5}}

test table-garbled {no comment line, a wrong header, a short row, nan or an empty table fails} -body {
    set results {}
    foreach text {
        "freq_mhz,held_dbc,spread_dbc\n8.0,-60.5,-12.25\n"
        "# record\nfreq_mhz,spread_dbc,held_dbc\n8.0,-60.5,-12.25\n"
        "# record\nfreq_mhz,held_dbc,spread_dbc\n8.0,-60.5\n"
        "# record\nfreq_mhz,held_dbc,spread_dbc\n8.0,nan,-12.25\n"
        "# record\nfreq_mhz,held_dbc,spread_dbc\n"
    } {
        lappend results [catch {plots::read_table [write_file [scratch table.csv] $text] {freq_mhz held_dbc spread_dbc}}]
    }
    set results
} -result {1 1 1 1 1}

test wrdata-known {an ngspice wrdata file is read column by column} -body {
    set path [write_file [scratch loop_gain] " frequency  tdb  tdeg \n 1.0e+01  4.95e+01 -1.7e-01 \n 1.0e+02  4.90e+01 -1.2e+00 \n"]
    measure::read_rows $path {frequency tdb tdeg}
} -result {{1.0e+01 4.95e+01 -1.7e-01} {1.0e+02 4.90e+01 -1.2e+00}}

test wrdata-garbled {other columns or a word among the numbers fails} -body {
    set first [catch {measure::read_rows [write_file [scratch other] " frequency tdb\n 1 2\n 3 4\n"] {frequency tdb tdeg}}]
    set second [catch {measure::read_rows [write_file [scratch word] " frequency tdb tdeg\n 1 2 3\n 4 nan? 6\n"] {frequency tdb tdeg}}]
    list $first $second
} -result {1 1}

test curves-corner-order {curves follow the corners' order, each sorted by x} -body {
    set rows {}
    foreach {corner x y} {fast_hot 0.4 9.0 typical 0.4 8.8 fast_hot 0.3 10.5 slow_cold 0.3 10.4 typical 0.3 10.0} {
        lappend rows [dict create corner $corner vtune_v $x freq_mhz $y]
    }
    file mkdir [scratch curves]
    set result {}
    foreach {key path} [plots::curves $rows [scratch curves] vtune corner vtune_v freq_mhz] {
        lappend result $key [join [plots::read_lines $path] \n]
    }
    set result
} -result [list typical "0.3 10.0\n0.4 8.8" slow_cold "0.3 10.4" fast_hot "0.3 10.5\n0.4 9.0"]

file delete -force [scratch {}]
cleanupTests
