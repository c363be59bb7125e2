# Model bench: one staircase transient of the transistors, the period law
# fitted to it, and the Verilog-A model run over the same staircase and
# compared with the transistors at the vtune points that the fit did not use.

set model_folder [file dirname [file normalize [info script]]]
source [file join $model_folder measure.tcl]
source [file join $model_folder fit.tcl]

namespace eval bench {
    variable vb_nominal 1.0
    variable vb_points {0.9 1.1}
    variable vtune_nominal 0.65
    variable supplies {1.08 1.20 1.32}
    variable least_edges 4
    variable first_settle 0.8e-6
    variable vtune_settle 0.2e-6
    variable vb_settle 0.3e-6
    variable supply_ramp 0.6e-6
    variable supply_settle 0.4e-6
    variable deck benches/model_staircase.sp
    variable model_subcircuit benches/model_ip.spice
}

# the vtune points, every other one of 0.05 V held out, and 0.65 V fitted,
# since the vb and vdd points are taken against it
proc bench::vtune_points {} {
    set points {}
    for {set i 0} {$i <= 14} {incr i} {
        set vtune [format %.2f [expr {0.30 + 0.05 * $i}]]
        if {$i % 2 == 0 || $vtune eq "0.65"} {
            lappend points [list $vtune fit]
        } else {
            lappend points [list $vtune held]
        }
    }
    return $points
}

# lowest frequency expected at a vtune over the corners, with margin, to size
# each window for least_edges rising edges
proc bench::lowest_frequency {vtune} {
    if {$vtune <= 0.55} {
        return 8.5e6
    } elseif {$vtune <= 0.70} {
        return 6.0e6
    }
    return 4.6e6
}

# the staircase: a dict a step with vtune, vb, vdd, role and its times
proc bench::schedule {vdd0} {
    variable vb_nominal
    variable vb_points
    variable vtune_nominal
    variable supplies
    variable least_edges
    variable first_settle
    variable vtune_settle
    variable vb_settle
    variable supply_ramp
    variable supply_settle

    set steps {}
    foreach point [vtune_points] {
        lassign $point vtune role
        lappend steps [list $vtune $vb_nominal $vdd0 $role]
    }
    foreach vb $vb_points {
        lappend steps [list $vtune_nominal $vb $vdd0 well]
    }

    # the other two supplies, the falling step first
    set others {}
    foreach supply $supplies {
        if {abs($supply - $vdd0) > 0.001} {
            lappend others $supply
        }
    }
    if {[llength $others] != 2} {
        error "the corner's supply $vdd0 V is not one of $supplies"
    }
    foreach supply [lsort -real -increasing $others] {
        lappend steps [list $vtune_nominal $vb_nominal $supply supply]
    }

    set schedule {}
    set time 0.0
    set previous {}
    foreach step $steps {
        lassign $step vtune vb vdd role
        if {$previous eq {}} {
            set ramp 0.0
            set settle $first_settle
        } elseif {$vdd != [lindex $previous 2]} {
            set ramp $supply_ramp
            set settle $supply_settle
        } elseif {$vb != [lindex $previous 1]} {
            set ramp 0.0
            set settle $vb_settle
        } else {
            set ramp 0.0
            set settle $vtune_settle
        }
        set window [expr {($least_edges + 1) / [lowest_frequency $vtune]}]
        set start [expr {$time + $ramp + $settle}]
        set end [expr {$start + $window}]
        lappend schedule [dict create vtune $vtune vb $vb vdd $vdd role $role \
            begin $time ramp $ramp start $start end $end]
        set time $end
        set previous $step
    }
    return $schedule
}

# pwl text of one control over the schedule; a control steps in 10 ns, or
# ramps over the step's ramp
proc bench::pwl {schedule key} {
    set pairs {}
    set first 1
    foreach step $schedule {
        set value [dict get $step $key]
        set begin [dict get $step begin]
        if {$first} {
            lappend pairs "0 $value"
            set first 0
        } else {
            set edge [expr {max(10e-9, [dict get $step ramp])}]
            lappend pairs [format "%.4gu %s" [expr {1e6 * ($begin + $edge)}] $value]
        }
        lappend pairs [format "%.4gu %s" [expr {1e6 * [dict get $step end]}] $value]
    }
    return "pwl([join $pairs { }])"
}

# the deck with the staircase written in; model_parameters selects the
# Verilog-A model in place of the transistors
proc bench::write_deck {template schedule path {model_parameters {}}} {
    variable model_subcircuit
    set text $template
    set stop [format %.4gu [expr {1e6 * [dict get [lindex $schedule end] end]}]]
    foreach {pattern replacement} [list \
            {^vdd vdd 0 .*$} "vdd vdd 0 [pwl $schedule vdd]" \
            {^vtune vtune_src 0 .*$} "vtune vtune_src 0 [pwl $schedule vtune]" \
            {^vb vb_src 0 .*$} "vb vb_src 0 [pwl $schedule vb]" \
            {^tran 1n .*$} "tran 1n $stop"] {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "the deck has no line matching '$pattern'"
        }
    }
    set includes [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    if {$model_parameters ne {}} {
        foreach pattern {{^\.include cells/robustringclock\.spice$} {^\.include benches/enabled_state\.spice$}} {
            if {[regsub -line $pattern $text {} text] != 1} {
                error "the deck has no line matching '$pattern'"
            }
        }
        lappend includes ".include $model_subcircuit" ".include $model_parameters"
    }
    set lines [split $text \n]
    set channel [open $path w]
    puts $channel [join [linsert $lines 1 {*}$includes] \n]
    close $channel
}

proc bench::run_deck {path} {
    set directory [file dirname $path]
    set log [file rootname $path].log
    if {[catch {exec -ignorestderr sh -c "cd [list $directory] && ngspice -b [list [file tail $path]]" > $log 2>@1} message]} {
        error "ngspice failed on $path: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|Transient op failed).*$} $output line]} {
        error "ngspice reported '$line' in $log"
    }
}

# frequency of every step from the clk record
proc bench::frequencies {record schedule} {
    variable least_edges
    lassign [measure::read_record $record v(clk)] times values
    set edges {}
    set result {}
    foreach step $schedule {
        set level [expr {0.5 * [dict get $step vdd]}]
        if {![dict exists $edges $level]} {
            dict set edges $level [measure::rising_edges $times $values $level]
        }
        lappend result [measure::window_frequency [dict get $edges $level] [dict get $step start] [dict get $step end] $least_edges]
    }
    return $result
}

# the fitted law from the transistor frequencies
proc bench::fit_law {schedule frequencies vdd0} {
    variable vb_nominal
    variable vtune_nominal
    set step_points {}
    set well_points {}
    set supply_points {}
    set nominal_period {}
    foreach step $schedule frequency $frequencies {
        set period [expr {1.0 / $frequency}]
        switch [dict get $step role] {
            fit {
                lappend step_points [list [dict get $step vtune] $period]
                if {abs([dict get $step vtune] - $vtune_nominal) < 1e-6} {
                    set nominal_period $period
                }
            }
            well {lappend well_points [list [dict get $step vb] $period]}
            supply {lappend supply_points [list [dict get $step vdd] $period]}
        }
    }
    if {$nominal_period eq {}} {
        error "the staircase has no fitted point at vtune $vtune_nominal V"
    }
    set law [fit::step_law $step_points]
    dict set law vb0 $vb_nominal
    dict set law vdd0 $vdd0
    dict set law kb [fit::well_shift $law $vtune_nominal $nominal_period $vb_nominal $well_points]
    dict set law kd [fit::supply_pushing $nominal_period $vdd0 $supply_points]
    return $law
}

proc bench::write_parameters {law path} {
    set channel [open $path w]
    puts $channel "* fitted by the model bench (model/bench.tcl) at this corner"
    set line ".model robustringclock_fitted robustringclock_model"
    foreach name {t0 t1 t2 vc w kb vb0 kd vdd0} {
        append line " $name=[format %.8g [dict get $law $name]]"
    }
    puts $channel $line
    close $channel
}

# largest frequency error of the model, in %, over the held-out steps
proc bench::error_pct {schedule transistor model} {
    set worst {}
    foreach step $schedule reference $transistor frequency $model {
        if {[dict get $step role] ne "held"} {
            continue
        }
        set error [expr {100.0 * abs($frequency - $reference) / $reference}]
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    if {$worst eq {}} {
        error "the staircase holds out no step"
    }
    return $worst
}

# frequency moved by vb over the two well steps, share of the nominal
proc bench::vb_gain_pct {schedule frequencies} {
    variable vtune_nominal
    set well {}
    set nominal {}
    foreach step $schedule frequency $frequencies {
        switch [dict get $step role] {
            well {lappend well [list [dict get $step vb] $frequency]}
            fit {
                if {abs([dict get $step vtune] - $vtune_nominal) < 1e-6} {
                    set nominal $frequency
                }
            }
        }
    }
    if {[llength $well] != 2 || $nominal eq {}} {
        error "the staircase needs two vb steps and the nominal step"
    }
    lassign [lsort -real -index 0 $well] low high
    return [expr {100.0 * ([lindex $high 1] - [lindex $low 1]) / $nominal}]
}

proc bench::main {} {
    variable deck
    set directory $::env(SIGNOFF_DIR)
    set vdd0 $::env(SIGNOFF_VDD)
    set schedule [schedule $vdd0]

    set channel [open $deck r]
    set template [read $channel]
    close $channel

    # transistors
    set path [file join $directory transistors.sp]
    write_deck $template $schedule $path
    run_deck $path
    set transistor [frequencies [file join $directory staircase.txt] $schedule]
    file rename -force [file join $directory staircase.txt] [file join $directory staircase_transistors.txt]

    # fit, then the model over the same staircase
    set law [fit_law $schedule $transistor $vdd0]
    set parameters [file join $directory model_parameters.spice]
    write_parameters $law $parameters
    set path [file join $directory model.sp]
    write_deck $template $schedule $path $parameters
    run_deck $path
    set model [frequencies [file join $directory staircase.txt] $schedule]

    puts "vtune V, vb V, vdd V, role, transistors MHz, model MHz, error %"
    foreach step $schedule reference $transistor frequency $model {
        puts [format "%.2f %.2f %.2f %-6s %.4f %.4f %+.2f" [dict get $step vtune] [dict get $step vb] \
            [dict get $step vdd] [dict get $step role] [expr {1e-6 * $reference}] [expr {1e-6 * $frequency}] \
            [expr {100.0 * ($frequency - $reference) / $reference}]]
    }
    puts -nonewline "law"
    foreach name {t0 t1 t2 vc w kb kd} {
        puts -nonewline " $name [format %.6g [dict get $law $name]]"
    }
    puts ""
    puts "error_pct = [format %.3f [error_pct $schedule $transistor $model]]"
    puts "vb_gain_pct = [format %.3f [vb_gain_pct $schedule $transistor]]"
    if {[catch {fit::kvco_ratio $law 0.3 1.0 0.005} ratio]} {
        puts "kvco_ratio has no figure: $ratio"
    } else {
        puts "kvco_ratio = [format %.3f $ratio]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch bench::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
