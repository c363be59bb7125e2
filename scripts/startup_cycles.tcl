# Start-up count of the startup bench.
#
# Cycles are counted at the settled frequency, from the 50 % point of en (or
# the supply crossing 1.08 V on a ramp) to the end of the first clk cycle
# after which every cycle swings from below 10 % to above 90 % of vdd and the
# ring's differential amplitude stays within 10 % of its final value.  A run
# with fewer than ten such cycles gives no count.
#
# The same waveforms, and the en fall run, give the cleanness figures: the
# largest clk cycle frequency above the settled one, in %, and the shortest
# clk high pulse as a share of the settled period, in %.

source [file join [file dirname [file normalize [info script]]] .. model measure.tcl]

namespace eval startup {
    variable low_share 0.1
    variable high_share 0.9
    variable amplitude_tolerance 0.1
    variable clean_cycles_needed 10
    variable ramp_threshold 1.08
    variable settled_cycles 10
}

# the waveforms of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc startup::read_table {path} {
    measure::read_rows $path {time v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)}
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

proc startup::start_time {rows kind} {
    variable ramp_threshold
    if {$kind eq "enable"} {
        set final [lindex [lindex $rows end] 3]
        set crossings [rising_crossings $rows 2 [expr {0.5 * $final}] -1]
    } elseif {$kind eq "ramp"} {
        set crossings [rising_crossings $rows 3 $ramp_threshold -1]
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

# returns the count, or raises an error saying why there is none
proc startup::count {rows kind} {
    variable low_share
    variable high_share
    variable amplitude_tolerance
    variable clean_cycles_needed

    set start [start_time $rows $kind]
    set final_vdd [lindex [lindex $rows end] 3]
    set edges [rising_crossings $rows 1 [expr {0.5 * $final_vdd}] $start]
    set cycles [cycle_figures $rows $edges]
    if {[llength $cycles] < $clean_cycles_needed} {
        error "only [llength $cycles] clk cycles after the start"
    }

    # final amplitude: mean of the last three cycles
    set sum 0.0
    foreach cycle [lrange $cycles end-2 end] {
        set sum [expr {$sum + [lindex $cycle 4]}]
    }
    set final_amplitude [expr {$sum / 3.0}]
    if {$final_amplitude <= 0.0} {
        error "no ring amplitude"
    }

    # first cycle from which every cycle is clean
    set first_clean [llength $cycles]
    for {set k [expr {[llength $cycles] - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $cycles $k] begin end low high amplitude
        set settled [expr {abs($amplitude - $final_amplitude) <= $amplitude_tolerance * $final_amplitude}]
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

    set settled_period [expr {([lindex $edges end] - [lindex $edges end-10]) / 10.0}]
    set finish [lindex $cycles $first_clean 1]
    return [expr {($finish - $start) / $settled_period}]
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

# settled period: mean of the last ten cycles, or of the last ten before en
# falls in an en fall run
proc startup::settled_period {rises} {
    variable settled_cycles
    if {[llength $rises] < $settled_cycles + 1} {
        error "only [llength $rises] clk rising edges, too few for a settled period"
    }
    set last [lindex $rises end]
    set first [lindex $rises end-$settled_cycles]
    return [expr {($last - $first) / double($settled_cycles)}]
}

# returns {overshoot_pct short_pulse_pct}
proc startup::cleanness {rows kind} {
    set pulses [pulses $rows]
    set rises {}
    foreach pulse $pulses {
        lappend rises [lindex $pulse 0]
    }
    if {$kind eq "enfall"} {
        set final [lindex $rows end]
        if {[lindex $final 1] > 0.1 * [lindex $final 3]} {
            error "clk is not low at the end of the en fall run"
        }
        set level [expr {0.5 * [lindex $final 3]}]
        set fall_time {}
        set previous {}
        foreach row $rows {
            if {$previous ne {} && [lindex $previous 2] >= $level && [lindex $row 2] < $level} {
                set fall_time [lindex $row 0]
                break
            }
            set previous $row
        }
        if {$fall_time eq {}} {
            error "no en fall found"
        }
        set before {}
        foreach rise $rises {
            if {$rise < $fall_time} {
                lappend before $rise
            }
        }
        set period [settled_period $before]
    } elseif {$kind eq "enable" || $kind eq "ramp"} {
        set period [settled_period $rises]
    } else {
        error "unknown run kind '$kind'"
    }

    set overshoot -100.0
    for {set k 1} {$k < [llength $rises]} {incr k} {
        set cycle [expr {[lindex $rises $k] - [lindex $rises [expr {$k - 1}]]}]
        set overshoot [expr {max($overshoot, 100.0 * ($period / $cycle - 1.0))}]
    }
    set shortest 1e9
    foreach pulse $pulses {
        lassign $pulse rise fall
        set shortest [expr {min($shortest, 100.0 * ($fall - $rise) / $period)}]
    }
    return [list $overshoot $shortest]
}

proc startup::main {directory} {
    set files [lsort [glob -nocomplain -directory $directory startup_*]]
    if {[llength $files] == 0} {
        puts "startup: no waveform files in $directory"
        return 1
    }
    set failures 0
    set kinds {}
    foreach path $files {
        set name [file tail $path]
        if {![regexp {^startup_(enable|ramp|enfall)_} $name -> kind]} {
            puts "$name: unknown run kind"
            incr failures
            continue
        }
        lappend kinds $kind
        if {[catch {read_table $path} rows]} {
            puts "$name: $rows"
            incr failures
            continue
        }
        if {$kind ne "enfall"} {
            if {[catch {count $rows $kind} result]} {
                puts "$name: no count ($result)"
                incr failures
            } else {
                puts "$name: [format %.2f $result] cycles"
                puts "cycles = [format %.3f $result]"
            }
        }
        if {[catch {cleanness $rows $kind} result]} {
            puts "$name: no cleanness figures ($result)"
            incr failures
        } else {
            lassign $result overshoot shortest
            puts "$name: fastest cycle [format %.1f $overshoot] % above settled, shortest pulse [format %.1f $shortest] % of the settled period"
            puts "overshoot_pct = [format %.3f $overshoot]"
            puts "short_pulse_pct = [format %.3f $shortest]"
        }
    }
    foreach kind {enable ramp enfall} {
        if {$kind ni $kinds} {
            puts "startup: no $kind run in $directory"
            incr failures
        }
    }
    return [expr {$failures > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set directory [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    exit [startup::main $directory]
}
