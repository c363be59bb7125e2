package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts sweep.tcl]

proc scratch {name} {
    file join [configure -tmpdir] sweep $name
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# clk as trapezoids from 0 to vdd: rising ramps start at first + k*period and
# last 10 ns, so each crosses vdd/2 5 ns in; vdd follows steps {time value ...}
proc square_wave {first period high stop steps} {
    set ramp 10e-9
    set text "time v(clk) v(vdd)\n"
    set supply [lindex $steps 1]
    append text "0 0 $supply\n"
    for {set t $first} {$t + $period <= $stop} {set t [expr {$t + $period}]} {
        foreach {at value} $steps {
            if {$at <= $t} {
                set supply $value
            }
        }
        foreach {offset level} [list 0 0 $ramp $supply $high $supply [expr {$high + $ramp}] 0] {
            append text "[expr {$t + $offset}] [expr {$level == 0 ? 0 : $supply}] $supply\n"
        }
    }
    append text "$stop 0 $supply\n"
    return $text
}

# clk with its rising ramps starting at the given times, 40 ns high, at 1.2 V
proc edges_wave {starts stop} {
    set text "time v(clk) v(vdd)\n0 0 1.2\n"
    foreach t $starts {
        append text "$t 0 1.2\n[expr {$t + 10e-9}] 1.2 1.2\n[expr {$t + 40e-9}] 1.2 1.2\n[expr {$t + 50e-9}] 0 1.2\n"
    }
    append text "$stop 0 1.2\n"
    return $text
}

# ramp starts whose period moves from first to last over the cycles
proc chirp {start first last cycles} {
    set starts {}
    set t $start
    for {set k 0} {$k <= $cycles + 2} {incr k} {
        lappend starts $t
        set t [expr {$t + $first + ($last - $first) * min($k, $cycles) / double($cycles)}]
    }
    return $starts
}

test rising-edges-known {rising crossings at vdd/2 fall 5 ns into each ramp} -body {
    set wave [sweep::read_waveform [write_file [scratch edges.dat] [square_wave 100e-9 125e-9 40e-9 1e-6 {0 1.2}]]]
    set edges [measure::rising_edges [dict get $wave time] [dict get $wave clk] 0.6 150e-9 3]
    lmap edge $edges {format %.2f [expr {$edge * 1e9}]}
} -result {230.00 355.00 480.00}

test rising-edges-level {a lower level is crossed earlier on the ramp} -body {
    set wave [sweep::read_waveform [write_file [scratch level.dat] [square_wave 100e-9 125e-9 40e-9 1e-6 {0 1.2}]]]
    set edges [measure::rising_edges [dict get $wave time] [dict get $wave clk] 0.3 0 1]
    format %.2f [expr {[lindex $edges 0] * 1e9}]
} -result 102.50

test measure-known {eight cycles of 125 ns give 8 MHz} -body {
    set wave [sweep::read_waveform [write_file [scratch known.dat] [square_wave 100e-9 125e-9 40e-9 3e-6 {0 1.2}]]]
    set result [sweep::measure $wave {start_s 0.5e-6 end_s 2.5e-6 cycles 8}]
    list [dict get $result status] [format %.6f [dict get $result freq_mhz]]
} -result {ok 8.000000}

test measure-period {a 250 ns period gives 4 MHz, not 8} -body {
    set wave [sweep::read_waveform [write_file [scratch slow.dat] [square_wave 100e-9 250e-9 200e-9 3e-6 {0 1.2}]]]
    set result [sweep::measure $wave {start_s 0.2e-6 end_s 2.9e-6 cycles 8}]
    format %.6f [dict get $result freq_mhz]
} -result 4.000000

test measure-short-window {too few edges in the window give no figure, with the count} -body {
    set wave [sweep::read_waveform [write_file [scratch short.dat] [square_wave 100e-9 250e-9 120e-9 3e-6 {0 1.2}]]]
    dict get [sweep::measure $wave {start_s 0.2e-6 end_s 1.2e-6 cycles 8}] status
} -result {no figure: 4 rising clk edges from 0.20 to 1.20 us where 9 are needed}

test measure-transient-stops {a transient that ends inside the window gives no figure} -body {
    set wave [sweep::read_waveform [write_file [scratch stop.dat] [square_wave 100e-9 125e-9 40e-9 1.5e-6 {0 1.2}]]]
    dict get [sweep::measure $wave {start_s 0.2e-6 end_s 2.0e-6 cycles 8}] status
} -result {no figure: the transient stops at 1.50 us before the window ends at 2.00 us}

test measure-level-follows-vdd {each window takes half of its own vdd as the level} -body {
    # clk reaches 0.6 V on both supplies, so it crosses 0.54 V but never 0.66 V
    set text "time v(clk) v(vdd)\n"
    for {set k 0} {$k < 40} {incr k} {
        set t [expr {$k * 125e-9}]
        set vdd [expr {$t < 2.5e-6 ? 1.08 : 1.32}]
        append text "$t 0 $vdd\n[expr {$t + 10e-9}] 0.6 $vdd\n[expr {$t + 60e-9}] 0.6 $vdd\n[expr {$t + 70e-9}] 0 $vdd\n"
    }
    set wave [sweep::read_waveform [write_file [scratch vdd.dat] $text]]
    set low [sweep::measure $wave {start_s 0.1e-6 end_s 2.4e-6 cycles 8}]
    set high [sweep::measure $wave {start_s 2.6e-6 end_s 4.9e-6 cycles 8}]
    list [dict get $low status] [format %.4f [dict get $low freq_mhz]] [dict get $high status]
} -result {ok 8.0000 {no figure: 0 rising clk edges from 2.60 to 4.90 us where 9 are needed}}

test measure-drift-falling {a frequency that falls across the window gives no figure} -body {
    set wave [sweep::read_waveform [write_file [scratch falling.dat] [edges_wave [chirp 100e-9 120e-9 130e-9 10] 3e-6]]]
    dict get [sweep::measure $wave {start_s 0.1e-6 end_s 2.9e-6 cycles 10}] status
} -result {no figure: the frequency moves 4.02 % between the halves of the window from 0.10 us}

test measure-drift-rising {a frequency that rises across the window gives no figure} -body {
    set wave [sweep::read_waveform [write_file [scratch rising.dat] [edges_wave [chirp 100e-9 130e-9 120e-9 10] 3e-6]]]
    dict get [sweep::measure $wave {start_s 0.1e-6 end_s 2.9e-6 cycles 10}] status
} -result {no figure: the frequency moves 3.99 % between the halves of the window from 0.10 us}

test measure-drift-small {a drift of 0.1 % passes, measured over the whole window} -body {
    set wave [sweep::read_waveform [write_file [scratch small.dat] [edges_wave [chirp 100e-9 125e-9 125.125e-9 10] 3e-6]]]
    set result [sweep::measure $wave {start_s 0.1e-6 end_s 2.9e-6 cycles 10}]
    list [dict get $result status] [format %.3f [dict get $result freq_mhz]]
} -result {ok 7.996}

test waveform-missing {a missing waveform file fails} -body {
    sweep::read_waveform [scratch none.dat]
} -returnCodes error -match glob -result {cannot read *none.dat}

test waveform-garbled {an unparsed line fails} -body {
    sweep::read_waveform [write_file [scratch garbled.dat] "time v(clk) v(vdd)\n0 0 1.2\n1e-9 0.6x 1.2\n2e-9 1.2 1.2\n"]
} -returnCodes error -match glob -result {*line 3: '0.6x' is not a number}

test waveform-columns {a file with other columns fails} -body {
    sweep::read_waveform [write_file [scratch columns.dat] "time v(clk)\n0 0\n1e-9 1.2\n"]
} -returnCodes error -match glob -result {*has columns 'time v(clk)', expected 'time v(clk) v(vdd)'}

test windows-known {window lines become dicts, other lines are skipped} -body {
    set log [write_file [scratch windows.log] "Doing analysis at TEMP = 27.000000\nwindow file clk.dat vtune_v 0.3 start_s 8e-07 end_s 2.8e-06 cycles 8\nnbias_v = 0.65\n"]
    sweep::read_windows $log
} -result {{file clk.dat vtune_v 0.3 start_s 8e-07 end_s 2.8e-06 cycles 8}}

test windows-garbled {a window line without its end fails} -body {
    sweep::read_windows [write_file [scratch garbled.log] "window file clk.dat vtune_v 0.3 start_s 8e-07 cycles 8\n"]
} -returnCodes error -match glob -result {*line 1 has no end_s}

test windows-odd {a window line with a name and no value fails} -body {
    sweep::read_windows [write_file [scratch odd.log] "window file clk.dat vtune_v start_s 8e-07 end_s 2e-6 cycles 8\n"]
} -returnCodes error -match glob -result {*does not pair names with values}

test windows-backwards {a window that ends before it starts fails} -body {
    sweep::read_windows [write_file [scratch backwards.log] "window file clk.dat vtune_v 0.3 start_s 2e-06 end_s 1e-06 cycles 8\n"]
} -returnCodes error -match glob -result {*ends before it starts}

test windows-temperature {a window at another temperature than the analysis fails} -body {
    set log [write_file [scratch temp.log] "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nwindow file clk_t-40.dat temp_c -40 vtune_v 0.3 start_s 8e-07 end_s 2.4e-06 cycles 10\n"]
    sweep::read_windows $log
} -returnCodes error -match glob -result {*line 2: window at -40 C, but the analysis ran at '27.000000'}

test windows-temperature-known {windows after their own analysis line pass} -body {
    set log [write_file [scratch temps.log] "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nwindow file clk_t-40.dat temp_c -40 vtune_v 0.3 start_s 8e-07 end_s 2.4e-06 cycles 10\nDoing analysis at TEMP = 105.000000 and TNOM = 27.000000\nwindow file clk_t105.dat temp_c 105 vtune_v 0.3 start_s 8e-07 end_s 2.4e-06 cycles 10\n"]
    lmap window [sweep::read_windows $log] {dict get $window file}
} -result {clk_t-40.dat clk_t105.dat}

test point-key {0.3 from the deck meets 0.30 of the plan} -body {
    list [sweep::point_key vtune {vtune_v 0.3}] [sweep::point_key vtune {vtune_v 0.30000000000000004}] \
        [sweep::point_key temperature {temp_c -40 vtune_v 1.0}]
} -result {0.30 0.30 -40/1.00}

test plans {the sweeps hold 15, 7 and 15 points, ending where they should} -body {
    list [llength [sweep::points vtune]] [sweep::point_key vtune [lindex [sweep::points vtune] end]] \
        [llength [sweep::points supply]] [sweep::point_key supply [lindex [sweep::points supply] end]] \
        [llength [sweep::points temperature]] [sweep::point_key temperature [lindex [sweep::points temperature] end]]
} -result {15 1.00 7 1.32/0.65 15 105/1.00}

# a supply run with every window printed, the last one ending after the data
proc supply_run {directory} {
    write_file [file join $directory clk.dat] [square_wave 100e-9 125e-9 40e-9 16e-6 {0 1.08}]
    set log {}
    set k 0
    foreach vdd {1.08 1.12 1.16 1.20 1.24 1.28 1.32} {
        set start [expr {0.8e-6 + 2.3e-6 * $k}]
        set end [expr {$start + 1.8e-6}]
        append log "window file clk.dat vdd_v $vdd vtune_v 0.65 start_s $start end_s $end cycles 10\n"
        incr k
    }
    write_file [file join $directory run.log] $log
    write_file [file join $directory cells.spice] "* ring_core, extracted by Magic\n.subckt ring_core a b\n.ends\n"
}

test run-every-point {every planned point gets a row, a late window one with its reason} -body {
    set directory [scratch runs/typical/spec/sweep_supply/typical]
    file delete -force [scratch runs]
    supply_run $directory
    set results [sweep::measure_run supply $directory]
    list [llength $results] [dict get [lindex $results 0] status] [format %.4f [dict get [lindex $results 0] freq_mhz]] \
        [dict get [lindex $results end] status]
} -result {7 ok 8.0000 {no figure: the transient stops at 16.00 us before the window ends at 16.40 us}}

test run-missing-point {a point the deck did not print stays as a row} -body {
    set directory [scratch gap/spec/sweep_vtune/typical]
    write_file [file join $directory clk.dat] [square_wave 100e-9 125e-9 40e-9 3e-6 {0 1.2}]
    write_file [file join $directory run.log] "window file clk.dat vtune_v 0.3 start_s 8e-07 end_s 2.8e-06 cycles 8\n"
    set results [sweep::measure_run vtune $directory]
    list [llength $results] [dict get [lindex $results 0] status] [dict get [lindex $results 1] status]
} -result {15 ok {no figure: the deck printed no window for this point}}

test run-no-log {a run with no log gives every point as no figure} -body {
    set results [sweep::measure_run temperature [scratch nothing]]
    list [llength $results] [lsort -unique [lmap result $results {dict get $result status}]]
} -result {15 {{no figure: signoff wrote no run log}}}

test run-no-waveform {a window whose file is missing gives no figure} -body {
    set directory [scratch nowave]
    write_file [file join $directory run.log] "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nwindow file clk_t27.dat temp_c 27 vtune_v 0.3 start_s 8e-07 end_s 2.4e-06 cycles 10\n"
    set results [sweep::measure_run temperature $directory]
    dict get [lindex $results 6] status
} -result {no figure: cannot read clk_t27.dat}

test run-no-log-printout {a run with no log points to signoff's printout} -body {
    set printout [write_file [scratch printout/typical.log] "sweep_vtune typical: spice.osdi: there is no file\n"]
    set results [sweep::measure_run vtune [scratch printout/typical/spec/sweep_vtune/typical] $printout]
    string map [list $printout PRINTOUT] [dict get [lindex $results 0] status]
} -result {no figure: signoff wrote no run log (its printout is PRINTOUT)}

test run-foreign-point {a window outside the plan fails} -body {
    set directory [scratch foreign]
    write_file [file join $directory run.log] "window file clk.dat vtune_v 0.32 start_s 8e-07 end_s 2.8e-06 cycles 8\n"
    sweep::measure_run vtune $directory
} -returnCodes error -match glob -result {*gives point 0.32, which the sweep does not hold}

test run-twice {a point printed twice fails} -body {
    set directory [scratch twice]
    set line "window file clk.dat vtune_v 0.3 start_s 8e-07 end_s 2.8e-06 cycles 8\n"
    write_file [file join $directory run.log] $line$line
    sweep::measure_run vtune $directory
} -returnCodes error -match glob -result {*gives point 0.30 twice}

test render-csv {the CSV has its comment, the exact columns and a row for every point} -body {
    file delete -force [scratch csv]
    supply_run [scratch csv/typical/spec/sweep_supply/typical]
    lassign [sweep::render supply [scratch csv] {typical slow_cold}] text failed
    set lines [split [string trimright $text \n] \n]
    list [llength $lines] $failed [string match "# generated by make sweep-supply (scripts/sweep.tcl) *netlist ring_core extracted by Magic with every other block from its schematic; unknown, no cells.spice" [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines 2] [lindex $lines 8] [lindex $lines 9]
} -result {16 8 1 corner,vdd_v,vtune_v,freq_mhz,status typical,1.08,0.65,8.0000,ok {typical,1.32,0.65,,no figure: the transient stops at 16.00 us before the window ends at 16.40 us} {slow_cold,1.08,0.65,,no figure: signoff wrote no run log}}

test csv-quoting {a field with a comma or a quote is quoted} -body {
    run_files::csv_line {typical 0.30 {} {no figure: a, "b"}}
} -result {typical,0.30,,"no figure: a, ""b"""}

test run-date-latest {the latest log dates the run, in either order} -body {
    set early [write_file [scratch date/early.log] x]
    set late [write_file [scratch date/late.log] x]
    file mtime $early [clock scan 2024-03-01 -gmt 1]
    file mtime $late [clock scan 2024-03-05 -gmt 1]
    list [sweep::run_date [list $early $late]] [sweep::run_date [list $late $early]]
} -result {2024-03-05 2024-03-05}

test run-date-none {no log at all fails} -body {
    sweep::run_date [list [scratch date/none.log]]
} -returnCodes error -result {none of the runs left a log}

file delete -force [scratch {}]
cleanupTests
