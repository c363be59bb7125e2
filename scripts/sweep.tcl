source [file join [file dirname [file normalize [info script]]] .. model measure.tcl]
source [file join [file dirname [file normalize [info script]]] run_files.tcl]

namespace eval sweep {
    variable config scripts/sweeps.toml

    # bench of each sweep, and the columns before freq_mhz
    variable sweeps {
        vtune {
            bench sweep_vtune
            keys {vtune_v}
        }
        supply {
            bench sweep_supply
            keys {vdd_v vtune_v}
        }
        temperature {
            bench sweep_temperature
            keys {temp_c vtune_v}
        }
    }
    variable formats {vtune_v %.2f vdd_v %.2f temp_c %.0f}
    # settled points drift by 0.05 % or less between the halves of a window
    variable settled_pct 0.2
}

proc sweep::points {kind} {
    set points {}
    switch -- $kind {
        vtune {
            for {set step 0} {$step <= 14} {incr step} {
                lappend points [list vtune_v [expr {0.30 + 0.05 * $step}]]
            }
        }
        supply {
            for {set step 0} {$step <= 6} {incr step} {
                lappend points [list vdd_v [expr {1.08 + 0.04 * $step}] vtune_v 0.65]
            }
        }
        temperature {
            foreach temp {-40 -10 27 60 105} {
                foreach vtune {0.3 0.65 1.0} {
                    lappend points [list temp_c $temp vtune_v $vtune]
                }
            }
        }
        default {
            error "unknown sweep '$kind', expected vtune, supply or temperature"
        }
    }
    return $points
}

# text key of a point, so that 0.3 from the deck meets 0.30 of the plan
proc sweep::point_key {kind point} {
    variable sweeps
    variable formats
    set parts {}
    foreach name [dict get $sweeps $kind keys] {
        if {![dict exists $point $name]} {
            error "point '$point' has no $name"
        }
        lappend parts [format [dict get $formats $name] [dict get $point $name]]
    }
    return [join $parts /]
}

# window lines that the deck echoes: "window file F key value ... start_s T end_s T cycles N"
proc sweep::read_windows {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set windows {}
    set number 0
    set analysis_temp {}
    foreach line $lines {
        incr number
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> analysis_temp]} {
            continue
        }
        if {![string match "window *" $line]} {
            continue
        }
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $words] % 2 != 0} {
            error "$path line $number: '$line' does not pair names with values"
        }
        set window {}
        foreach {name value} $words {
            if {$name ne "file" && ![measure::is_number $value]} {
                error "$path line $number: $name '$value' is not a number"
            }
            dict set window $name $value
        }
        foreach name {file start_s end_s cycles} {
            if {![dict exists $window $name]} {
                error "$path line $number has no $name"
            }
        }
        set cycles [dict get $window cycles]
        if {![string is integer -strict $cycles] || $cycles < 1} {
            error "$path line $number: cycles '$cycles' is not a count"
        }
        if {[dict get $window start_s] >= [dict get $window end_s]} {
            error "$path line $number: the window ends before it starts"
        }
        # a reset restores the netlist's temperature, so check the one ngspice used
        if {[dict exists $window temp_c]} {
            if {$analysis_temp eq {} || abs($analysis_temp - [dict get $window temp_c]) > 0.01} {
                error "$path line $number: window at [dict get $window temp_c] C, but the analysis ran at '$analysis_temp'"
            }
        }
        lappend windows $window
    }
    return $windows
}

# time, clk and vdd columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)
proc sweep::read_waveform {path} {
    lassign [measure::read_record $path {v(clk) v(vdd)}] times clk vdd
    return [dict create time $times clk $clk vdd $vdd]
}

# frequency over the window's first whole cycles at vdd/2, or the reason for none
proc sweep::measure {wave window} {
    variable settled_pct
    set times [dict get $wave time]
    set start [dict get $window start_s]
    set end [dict get $window end_s]
    set cycles [dict get $window cycles]
    set from_us [format %.2f [expr {$start * 1e6}]]
    set to_us [format %.2f [expr {$end * 1e6}]]

    if {[lindex $times end] < $end} {
        set stop_us [format %.2f [expr {[lindex $times end] * 1e6}]]
        return [dict create status "no figure: the transient stops at $stop_us us before the window ends at $to_us us"]
    }
    set index [measure::first_index $times $start]
    set level [expr {0.5 * [lindex [dict get $wave vdd] $index]}]
    set edges [measure::rising_edges $times [dict get $wave clk] $level $start [expr {$cycles + 1}]]
    set inside 0
    foreach edge $edges {
        if {$edge <= $end} {
            incr inside
        }
    }
    if {$inside < $cycles + 1} {
        return [dict create status "no figure: $inside rising clk edges from $from_us to $to_us us where [expr {$cycles + 1}] are needed"]
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    set freq [expr {$cycles / $span}]

    # a point still settling from its step shows as a drift between the halves
    if {$cycles >= 2} {
        set half [expr {$cycles / 2}]
        set middle [lindex $edges $half]
        set early [expr {$half / ($middle - [lindex $edges 0])}]
        set late [expr {($cycles - $half) / ([lindex $edges end] - $middle)}]
        set drift [expr {100.0 * abs($late - $early) / $freq}]
        if {$drift > $settled_pct} {
            return [dict create status "no figure: the frequency moves [format %.2f $drift] % between the halves of the window from $from_us us"]
        }
    }
    return [dict create status ok freq_mhz [expr {$freq / 1e6}]]
}

# every planned point of one corner's run, measured or with its reason
proc sweep::measure_run {kind directory {printout {}}} {
    set plan [points $kind]
    set log [file join $directory run.log]
    if {![file exists $log]} {
        set reason "no figure: signoff wrote no run log"
        if {$printout ne {} && [file exists $printout]} {
            append reason " (its printout is $printout)"
        }
        set results {}
        foreach point $plan {
            lappend results [dict merge $point [dict create status $reason]]
        }
        return $results
    }

    set windows {}
    foreach window [read_windows $log] {
        set key [point_key $kind $window]
        if {[dict exists $windows $key]} {
            error "$log gives point $key twice"
        }
        dict set windows $key $window
    }
    set planned {}
    foreach point $plan {
        dict set planned [point_key $kind $point] 1
    }
    foreach key [dict keys $windows] {
        if {![dict exists $planned $key]} {
            error "$log gives point $key, which the sweep does not hold"
        }
    }

    set waves {}
    set results {}
    foreach point $plan {
        set key [point_key $kind $point]
        if {![dict exists $windows $key]} {
            lappend results [dict merge $point [dict create status "no figure: the deck printed no window for this point"]]
            continue
        }
        set window [dict get $windows $key]
        set path [file join $directory [dict get $window file]]
        if {![dict exists $waves $path]} {
            if {[catch {read_waveform $path} wave]} {
                set wave [list error $wave]
            }
            dict set waves $path $wave
        }
        set wave [dict get $waves $path]
        if {[dict exists $wave error]} {
            set reason [string map [list $path [file tail $path]] [dict get $wave error]]
            lappend results [dict merge $point [dict create status "no figure: $reason"]]
            continue
        }
        lappend results [dict merge $point [measure $wave $window]]
    }
    return $results
}

# blocks that the run's cells.spice holds as extractions, and how it names the tool
proc sweep::netlist {cells} {
    if {![file readable $cells]} {
        return "unknown, no cells.spice"
    }
    set extracted [run_files::extracted $cells]
    if {[llength $extracted] == 0} {
        return "every block from its schematic"
    }
    return "[join $extracted { and }] with every other block from its schematic"
}

# latest of the runs' dates, as yyyy-mm-dd
proc sweep::run_date {paths} {
    set latest {}
    foreach path $paths {
        if {[file exists $path]} {
            set mtime [file mtime $path]
            if {$latest eq {} || $mtime > $latest} {
                set latest $mtime
            }
        }
    }
    if {$latest eq {}} {
        error "none of the runs left a log"
    }
    return [clock format $latest -format %Y-%m-%d -gmt 1]
}

# the CSV of one sweep over the corners' runs under runs/CORNER/spec/BENCH/CORNER
proc sweep::render {kind runs corners} {
    variable sweeps
    variable config
    variable formats
    set bench [dict get $sweeps $kind bench]
    set keys [dict get $sweeps $kind keys]

    set rows {}
    set logs {}
    set netlists {}
    set failed 0
    foreach corner $corners {
        set directory [file join $runs $corner spec $bench $corner]
        lappend logs [file join $directory run.log]
        set netlist [netlist [file join $directory cells.spice]]
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
        foreach result [measure_run $kind $directory [file join $runs $corner.log]] {
            set row [list $corner]
            foreach name $keys {
                lappend row [format [dict get $formats $name] [dict get $result $name]]
            }
            if {[dict get $result status] eq "ok"} {
                lappend row [format %.4f [dict get $result freq_mhz]] ok
            } else {
                lappend row {} [dict get $result status]
                incr failed
            }
            lappend rows $row
        }
    }

    set comment "# generated by make sweep-$kind (scripts/sweep.tcl) from signoff sim $config $bench"
    append comment " at [join $corners {, }], run on [run_date $logs]; netlist [join $netlists {; }]"
    set text [list $comment [run_files::csv_line [concat corner $keys freq_mhz status]]]
    foreach row $rows {
        lappend text [run_files::csv_line $row]
    }
    return [list "[join $text \n]\n" $failed]
}

proc sweep::main {arguments} {
    variable sweeps
    lassign $arguments kind runs output
    set corners [lrange $arguments 3 end]
    if {![dict exists $sweeps $kind] || $output eq {} || [llength $corners] == 0} {
        error "usage: sweep.tcl vtune|supply|temperature RUNS OUTPUT CORNER..."
    }
    lassign [render $kind $runs $corners] text failed
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    if {$failed > 0} {
        error "$output: $failed points have no figure"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $::argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
