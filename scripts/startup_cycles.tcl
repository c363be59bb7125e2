# Start-up count and clean-clk figures of the startup and restart benches.
#
# Every figure is referred to the bench's DC-started run at the same vtune
# (startup_dc_VTUNE): its mean clk period and its mean differential ring
# amplitude per cycle, taken after the held ring is released.
#
# Cycles are counted in DC-started periods, from the 50 % point of en (on a
# ramp, the supply crossing 1.08 V; after a lost reference, its return) to
# the end of the first clk cycle after which every cycle swings from below
# 10 % to above 90 % of vdd and the ring's differential amplitude stays
# within 10 % of the DC-started one.  A run with fewer than ten such cycles
# gives no count.  The settling figure is the largest deviation of any clk
# period after the count from the DC-started period, over a window of at
# least 4 us.
#
# Every run with a running clock also gives the fastest clk cycle above the
# DC-started frequency, in %, and the shortest clk high pulse as a share of
# the DC-started period.  The highest clk with a reference missing is taken
# from the en edge where it is missing from the start, and from 0.5 us after
# a vref step.
#
# An en fall is swept over a clk period in numbered runs from the enabled
# state (startup_enfall_VTUNE_N); a kind given as enfall:N needs the runs 1
# to N.  Their pulses are judged from 0.5 us, where the DC-started run's
# release has passed, and each run also reports the last clk high pulse and
# how many pulses began after the fall.

source [file join [file dirname [file normalize [info script]]] .. model measure.tcl]

namespace eval startup {
    variable low_share 0.1
    variable high_share 0.9
    variable amplitude_tolerance 0.1
    variable clean_cycles_needed 10
    variable ramp_threshold 1.08
    variable reference_from 0.5e-6
    variable reference_edges 5
    variable reference_drift_pct 0.2
    variable settling_window 4e-6
    variable noref_allowance 0.5e-6
    variable noref_window 1e-6
    variable enfall_from 0.5e-6
    variable kinds {dc enable ramp enfall vrefstep ibias noibias novref}
    variable counted {enable ramp ibias}
    variable unreferred {noibias novref}
}

# the waveforms of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames; runs with an event carry its marker as a seventh column
proc startup::read_table {path {kind enable}} {
    set names {time v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)}
    if {$kind in {vrefstep ibias}} {
        lappend names v(event)
    }
    measure::read_rows $path $names
}

# time where column rises through level, after start; linear between samples
proc startup::rising_crossings {rows column level start} {
    set times {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {} && $time > $start} {
            lassign $previous last_time last_value
            if {$last_value < $level && $value >= $level} {
                set fraction [expr {($level - $last_value) / ($value - $last_value)}]
                lappend times [expr {$last_time + $fraction * ($time - $last_time)}]
            }
        }
        set previous [list $time $value]
    }
    return $times
}

# clk rising edges through half the final supply, after start
proc startup::clk_edges {rows start} {
    set final_vdd [lindex [lindex $rows end] 3]
    rising_crossings $rows 1 [expr {0.5 * $final_vdd}] $start
}

proc startup::start_time {rows kind} {
    variable ramp_threshold
    if {$kind eq "enable"} {
        set final [lindex [lindex $rows end] 3]
        set crossings [rising_crossings $rows 2 [expr {0.5 * $final}] -1]
    } elseif {$kind eq "ramp"} {
        set crossings [rising_crossings $rows 3 $ramp_threshold -1]
    } elseif {$kind in {ibias vrefstep}} {
        set crossings [rising_crossings $rows 6 0.5 -1]
    } else {
        error "unknown start kind '$kind'"
    }
    if {[llength $crossings] == 0} {
        error "no $kind start found"
    }
    return [lindex $crossings 0]
}

# per clk cycle: lowest and highest share of vdd, differential ring amplitude
proc startup::cycle_figures {rows edges} {
    set figures {}
    set index 0
    set count [llength $rows]
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set begin [lindex $edges $k]
        set end [lindex $edges [expr {$k + 1}]]
        set low 1e9
        set high -1e9
        set ring_low 1e9
        set ring_high -1e9
        while {$index < $count && [lindex $rows $index 0] < $begin} {
            incr index
        }
        set scan $index
        while {$scan < $count && [lindex $rows $scan 0] <= $end} {
            lassign [lindex $rows $scan] time clk en vdd ringp ringn
            set share [expr {$clk / $vdd}]
            set low [expr {min($low, $share)}]
            set high [expr {max($high, $share)}]
            set differential [expr {$ringp - $ringn}]
            set ring_low [expr {min($ring_low, $differential)}]
            set ring_high [expr {max($ring_high, $differential)}]
            incr scan
        }
        lappend figures [list $begin $end $low $high [expr {$ring_high - $ring_low}]]
    }
    return $figures
}

# {period amplitude} of a DC-started run: the mean clk period and ring
# amplitude of the cycles after reference_from, whose two halves must agree
proc startup::reference {rows} {
    variable reference_from
    variable reference_edges
    variable reference_drift_pct
    set edges [clk_edges $rows $reference_from]
    set frequency [measure::settled_frequency $edges $reference_from \
        [lindex $rows end 0] $reference_edges $reference_drift_pct]
    set sum 0.0
    set cycles [cycle_figures $rows $edges]
    foreach cycle $cycles {
        set sum [expr {$sum + [lindex $cycle 4]}]
    }
    set amplitude [expr {$sum / [llength $cycles]}]
    if {$amplitude <= 0.0} {
        error "no ring amplitude in the DC-started run"
    }
    return [list [expr {1.0 / $frequency}] $amplitude]
}

proc startup::read_reference {path} {
    if {[catch {reference [read_table $path dc]} result]} {
        error "[file tail $path]: $result"
    }
    return $result
}

# returns {cycles finish}, where finish is the end of the count, or raises
# an error saying why there is none
proc startup::count {rows kind reference} {
    variable low_share
    variable high_share
    variable amplitude_tolerance
    variable clean_cycles_needed
    lassign $reference period amplitude

    set start [start_time $rows $kind]
    set edges [clk_edges $rows $start]
    set cycles [cycle_figures $rows $edges]
    if {[llength $cycles] < $clean_cycles_needed} {
        error "only [llength $cycles] clk cycles after the start"
    }

    # first cycle from which every cycle is clean
    set first_clean [llength $cycles]
    for {set k [expr {[llength $cycles] - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $cycles $k] begin end low high ring
        set settled [expr {abs($ring - $amplitude) <= $amplitude_tolerance * $amplitude}]
        if {$low < $low_share && $high > $high_share && $settled} {
            set first_clean $k
        } else {
            break
        }
    }
    set clean [expr {[llength $cycles] - $first_clean}]
    if {$clean < $clean_cycles_needed} {
        error "only $clean clean cycles at the end of the run"
    }

    set finish [lindex $cycles $first_clean 1]
    return [list [expr {($finish - $start) / $period}] $finish]
}

# largest deviation in % of a clk period from the DC-started period, from
# the end of the count to the end of the run; a clock that stops before the
# end counts its open interval as a period
proc startup::settling {rows finish period} {
    variable settling_window
    set end [lindex $rows end 0]
    if {$end - $finish < $settling_window} {
        error [format "the run ends %.2f us after the count, less than %.2f us" \
            [expr {1e6 * ($end - $finish)}] [expr {1e6 * $settling_window}]]
    }
    set edges [clk_edges $rows [expr {$finish - 1e-12}]]
    if {[llength $edges] < 2} {
        error "no clk period after the count"
    }
    set largest 0.0
    for {set k 1} {$k < [llength $edges]} {incr k} {
        set length [expr {[lindex $edges $k] - [lindex $edges [expr {$k - 1}]]}]
        set largest [expr {max($largest, 100.0 * abs($length - $period) / $period)}]
    }
    set open [expr {$end - [lindex $edges end]}]
    if {$open > $period} {
        set largest [expr {max($largest, 100.0 * ($open - $period) / $period)}]
    }
    return $largest
}

# clk high pulses as {rise fall} pairs; a pulse still high at the end of the
# run is left out, since the run, not the circuit, cut it
proc startup::pulses {rows} {
    set final_vdd [lindex [lindex $rows end] 3]
    set level [expr {0.5 * $final_vdd}]
    set pulses {}
    set rise {}
    set previous {}
    foreach row $rows {
        lassign $row time clk
        if {$previous ne {}} {
            lassign $previous last_time last_clk
            if {$last_clk < $level && $clk >= $level} {
                set rise [expr {$last_time + ($level - $last_clk) / ($clk - $last_clk) * ($time - $last_time)}]
            } elseif {$last_clk >= $level && $clk < $level && $rise ne {}} {
                set fall [expr {$last_time + ($level - $last_clk) / ($clk - $last_clk) * ($time - $last_time)}]
                lappend pulses [list $rise $fall]
                set rise {}
            }
        }
        set previous $row
    }
    return $pulses
}

# an en fall run must hold an en fall and end with clk low; returns the
# time of the fall through half the final supply
proc startup::check_enfall {rows} {
    set final [lindex $rows end]
    if {[lindex $final 1] > 0.1 * [lindex $final 3]} {
        error "clk is not low at the end of the en fall run"
    }
    set level [expr {0.5 * [lindex $final 3]}]
    set previous {}
    foreach row $rows {
        if {$previous ne {} && [lindex $previous 2] >= $level && [lindex $row 2] < $level} {
            lassign $previous last_time - last_en
            lassign $row time - en
            return [expr {$last_time + ($level - $last_en) / ($en - $last_en) * ($time - $last_time)}]
        }
        set previous $row
    }
    error "no en fall found"
}

# {since_rise last_pulse later} of an en fall run: the time from the last
# clk rising edge before the fall to the fall, the width of the last clk
# high pulse, and the number of pulses that began after the fall
proc startup::enfall_summary {rows} {
    set fall [check_enfall $rows]
    set pulses [pulses $rows]
    if {[llength $pulses] == 0} {
        error "no clk pulse"
    }
    set since_rise {}
    set later 0
    foreach pulse $pulses {
        lassign $pulse rise
        if {$rise <= $fall} {
            set since_rise [expr {$fall - $rise}]
        } else {
            incr later
        }
    }
    if {$since_rise eq {}} {
        error "no clk rising edge before the en fall"
    }
    lassign [lindex $pulses end] rise end
    return [list $since_rise [expr {$end - $rise}] $later]
}

# returns {overshoot_pct short_pulse_pct} against the DC-started period
proc startup::cleanness {rows kind period} {
    variable enfall_from
    set pulses [pulses $rows]
    if {$kind eq "enfall"} {
        check_enfall $rows
        set pulses [lmap pulse $pulses {
            if {[lindex $pulse 0] < $enfall_from} continue
            set pulse
        }]
    } elseif {$kind ni {enable ramp vrefstep ibias}} {
        error "unknown run kind '$kind'"
    }
    if {[llength $pulses] < 2} {
        error "only [llength $pulses] clk pulses"
    }
    set overshoot -100.0
    for {set k 1} {$k < [llength $pulses]} {incr k} {
        set cycle [expr {[lindex $pulses $k 0] - [lindex $pulses [expr {$k - 1}] 0]}]
        set overshoot [expr {max($overshoot, 100.0 * ($period / $cycle - 1.0))}]
    }
    set shortest 1e9
    foreach pulse $pulses {
        lassign $pulse rise fall
        set shortest [expr {min($shortest, 100.0 * ($fall - $rise) / $period)}]
    }
    return [list $overshoot $shortest]
}

# highest clk with a reference missing: from the en edge while one is absent
# from the start, and from noref_allowance after a vref step
proc startup::clk_without_reference {rows kind} {
    variable noref_allowance
    variable noref_window
    if {$kind eq "vrefstep"} {
        set from [expr {[start_time $rows vrefstep] + $noref_allowance}]
    } elseif {$kind in {noibias novref}} {
        set from [start_time $rows enable]
    } else {
        error "unknown run kind '$kind'"
    }
    set end [lindex $rows end 0]
    if {$end - $from < $noref_window} {
        error [format "the run ends %.2f us after the window's start, less than %.2f us" \
            [expr {1e6 * ($end - $from)}] [expr {1e6 * $noref_window}]]
    }
    set highest -1e9
    foreach row $rows {
        if {[lindex $row 0] >= $from} {
            set highest [expr {max($highest, [lindex $row 1])}]
        }
    }
    return $highest
}

# figures of one run, printed; a figure that the run cannot give is printed
# as none, which fails its row and leaves the others judged
proc startup::judge {name kind rows reference} {
    variable counted
    if {$kind in {vrefstep noibias novref}} {
        if {[catch {clk_without_reference $rows $kind} highest]} {
            puts "$name: no clk figure without a reference ($highest)"
            puts "clk_noref_v = none"
        } else {
            puts "clk_noref_v = [format %.4f $highest]"
        }
        if {$kind ne "vrefstep"} {
            return
        }
    }
    lassign $reference period
    if {$kind in $counted} {
        if {[catch {count $rows $kind $reference} result]} {
            puts "$name: no count ($result)"
            puts "cycles = none"
            puts "settling_pct = none"
        } else {
            lassign $result cycles finish
            puts "$name: [format %.2f $cycles] cycles"
            puts "cycles = [format %.3f $cycles]"
            if {[catch {settling $rows $finish $period} settling]} {
                puts "$name: no settling figure ($settling)"
                puts "settling_pct = none"
            } else {
                puts "$name: clk periods after the count within [format %.2f $settling] % of the DC-started period"
                puts "settling_pct = [format %.3f $settling]"
            }
        }
    }
    if {[catch {cleanness $rows $kind $period} result]} {
        puts "$name: no cleanness figures ($result)"
        puts "overshoot_pct = none"
        puts "short_pulse_pct = none"
    } else {
        lassign $result overshoot shortest
        puts "$name: fastest cycle [format %.1f $overshoot] % above the DC-started frequency, shortest pulse [format %.1f $shortest] % of its period"
        puts "overshoot_pct = [format %.3f $overshoot]"
        puts "short_pulse_pct = [format %.3f $shortest]"
    }
    if {$kind eq "enfall"} {
        if {[catch {enfall_summary $rows} summary]} {
            puts "$name: no en fall summary ($summary)"
        } else {
            lassign $summary since_rise last_pulse later
            puts [format "%s: en fall %.1f ns after a clk rising edge, last clk high pulse %.1f ns (%.1f %% of the DC-started period), %d pulses began after the fall" \
                $name [expr {1e9 * $since_rise}] [expr {1e9 * $last_pulse}] [expr {100.0 * $last_pulse / $period}] $later]
        }
    }
}

# judges every run in directory against the DC-started run at its vtune;
# needed lists the run kinds that the bench must hold, and a missing run or
# reference, or one that cannot be read, fails the whole bench
proc startup::main {directory needed} {
    variable kinds
    variable unreferred
    if {[llength $needed] == 0} {
        puts "startup: no run kinds given"
        return 1
    }
    set positions {}
    foreach item $needed {
        if {![regexp {^([a-z]+)(?::([0-9]+))?$} $item -> kind count] || $kind ni $kinds || $kind eq "dc"} {
            puts "startup: unknown run kind '$item'"
            return 1
        }
        if {$count ne {}} {
            if {$count < 1} {
                puts "startup: no runs asked of kind '$kind'"
                return 1
            }
            dict set positions $kind $count
        }
    }
    set files [lsort -dictionary [glob -nocomplain -directory $directory startup_*]]
    if {[llength $files] == 0} {
        puts "startup: no waveform files in $directory"
        return 1
    }
    set failures 0
    set found {}
    set numbered {}
    set runs {}
    set references {}
    foreach path $files {
        set name [file tail $path]
        if {![regexp {^startup_([a-z]+)_([0-9.]+)(?:_([0-9]+))?$} $name -> kind vtune position]
                || $kind ni $kinds || ($position ne {}) != [dict exists $positions $kind]} {
            puts "$name: unknown run kind"
            incr failures
            continue
        }
        if {$position ne {}} {
            dict lappend numbered $kind [scan $position %d]
        }
        if {$kind eq "dc"} {
            if {[catch {read_reference $path} reference]} {
                puts "startup: $reference"
                incr failures
            } else {
                lassign $reference period amplitude
                puts [format "%s: DC-started period %.3f ns, ring amplitude %.4f V" $name [expr {1e9 * $period}] $amplitude]
                dict set references $vtune $reference
            }
            continue
        }
        lappend found $kind
        lappend runs [list $name $kind $vtune $path]
    }
    foreach run $runs {
        lassign $run name kind vtune path
        set reference {}
        if {$kind ni $unreferred} {
            if {![dict exists $references $vtune]} {
                puts "$name: no DC-started run at vtune $vtune V"
                incr failures
                continue
            }
            set reference [dict get $references $vtune]
        }
        if {[catch {read_table $path $kind} rows]} {
            puts "$name: $rows"
            incr failures
            continue
        }
        judge $name $kind $rows $reference
    }
    foreach item $needed {
        set kind [lindex [split $item :] 0]
        if {$kind ni $found} {
            puts "startup: no $kind run in $directory"
            incr failures
        } elseif {[dict exists $positions $kind]} {
            set have [dict get $numbered $kind]
            for {set position 1} {$position <= [dict get $positions $kind]} {incr position} {
                if {$position ni $have} {
                    puts "startup: no $kind run $position in $directory"
                    incr failures
                }
            }
            foreach position $have {
                if {$position < 1 || $position > [dict get $positions $kind]} {
                    puts "startup: $kind run $position beyond the [dict get $positions $kind] asked"
                    incr failures
                }
            }
        }
    }
    return [expr {$failures > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set directory [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    exit [startup::main $directory $::argv]
}
