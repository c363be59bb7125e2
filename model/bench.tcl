set model_folder [file dirname [file normalize [info script]]]
source [file join $model_folder measure.tcl]
source [file join $model_folder fit.tcl]

namespace eval bench {
    variable vb_nominal 1.0
    variable vb_points {0.9 1.1}
    variable vtune_nominal 0.65
    variable supplies {1.08 1.14 1.20 1.26 1.32}
    variable pushing_supplies {1.08 1.20 1.32}
    variable least_edges 4
    variable first_settle 0.8e-6
    variable vtune_settle 0.2e-6
    variable vb_settle 0.3e-6
    variable supply_settle 1.2e-6
    variable settled_tolerance_pct 0.05
    variable deck benches/model_staircase.sp
    variable model_subcircuit benches/model_ip.spice
}

# the vtune points, every other one of 0.05 V held out, and 0.65 V fitted,
# since the vb points are taken against it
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
    variable least_edges
    variable first_settle
    variable vtune_settle
    variable vb_settle

    set steps {}
    foreach point [vtune_points] {
        lassign $point vtune role
        lappend steps [list $vtune $vb_nominal $role]
    }
    foreach vb $vb_points {
        lappend steps [list $vtune_nominal $vb well]
    }

    set schedule {}
    set time 0.0
    set previous {}
    foreach step $steps {
        lassign $step vtune vb role
        if {$previous eq {}} {
            set settle $first_settle
        } elseif {$vb != [lindex $previous 1]} {
            set settle $vb_settle
        } else {
            set settle $vtune_settle
        }
        set window [expr {($least_edges + 1) / [lowest_frequency $vtune]}]
        set start [expr {$time + $settle}]
        set end [expr {$start + $window}]
        lappend schedule [dict create vtune $vtune vb $vb vdd $vdd0 role $role \
            begin $time start $start end $end]
        set time $end
        set previous $step
    }
    return $schedule
}

# one run a supply at the nominal controls, each from the enabled state at
# its own supply, because a supply step moves the frequency for about a
# microsecond and can restart the enable sequence; each half of the window
# holds least_edges rising edges
proc bench::supply_schedules {vdd0} {
    variable vb_nominal
    variable vtune_nominal
    variable supplies
    variable least_edges
    variable supply_settle

    set found 0
    foreach supply $supplies {
        if {abs($supply - $vdd0) < 0.001} {
            set found 1
        }
    }
    if {!$found} {
        error "the corner's supply $vdd0 V is not one of $supplies"
    }
    set window [expr {2.0 * $least_edges / [lowest_frequency $vtune_nominal]}]
    lmap vdd $supplies {
        list [dict create vtune $vtune_nominal vb $vb_nominal vdd $vdd role supply \
            begin 0.0 start $supply_settle end [expr {$supply_settle + $window}]]
    }
}

# pwl text of one control over the schedule, stepping in 10 ns
proc bench::pwl {schedule key} {
    set pairs {}
    set first 1
    foreach step $schedule {
        set value [dict get $step $key]
        if {$first} {
            lappend pairs "0 $value"
            set first 0
        } else {
            lappend pairs [format "%.4gu %s" [expr {1e6 * [dict get $step begin] + 0.01}] $value]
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
            {^ven en_src 0 .*$} "ven en_src 0 [pwl $schedule vdd]" \
            {^vtune vtune_src 0 .*$} "vtune vtune_src 0 [pwl $schedule vtune]" \
            {^vb vb_src 0 .*$} "vb vb_src 0 [pwl $schedule vb]" \
            {^tran 0.5n .*$} "tran 0.5n $stop"] {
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

# frequency of every step from the clk record; a supply run's frequency must
# have settled over its window
proc bench::frequencies {record schedule} {
    variable least_edges
    variable settled_tolerance_pct
    lassign [measure::read_record $record v(clk)] times values
    set edges {}
    set result {}
    foreach step $schedule {
        set level [expr {0.5 * [dict get $step vdd]}]
        if {![dict exists $edges $level]} {
            dict set edges $level [measure::rising_edges $times $values $level]
        }
        set arguments [list [dict get $edges $level] [dict get $step start] [dict get $step end] $least_edges]
        if {[dict get $step role] eq "supply"} {
            lappend result [measure::settled_frequency {*}$arguments $settled_tolerance_pct]
        } else {
            lappend result [measure::window_frequency {*}$arguments]
        }
    }
    return $result
}

# one deck written, run and measured; its record is kept as name.txt
proc bench::simulate {template schedule directory name {model_parameters {}}} {
    set path [file join $directory $name.sp]
    write_deck $template $schedule $path $model_parameters
    run_deck $path
    set record [file join $directory $name.txt]
    file rename -force [file join $directory staircase.txt] $record
    return [frequencies $record $schedule]
}

# the fitted law from the transistor frequencies of the staircase and of the
# supply runs ({vdd frequency} pairs)
proc bench::fit_law {schedule frequencies vdd0 supply_points} {
    variable vb_nominal
    variable vtune_nominal
    set step_points {}
    set well_points {}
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
        }
    }
    if {$nominal_period eq {}} {
        error "the staircase has no fitted point at vtune $vtune_nominal V"
    }
    set law [fit::step_law $step_points]
    dict set law vb0 $vb_nominal
    dict set law vdd0 $vdd0
    dict set law kb [fit::well_shift $law $vtune_nominal $nominal_period $vb_nominal $well_points]
    set periods [lmap point $supply_points {list [lindex $point 0] [expr {1.0 / [lindex $point 1]}]}]
    dict set law kd [fit::supply_coefficient $vdd0 $periods]
    return $law
}

# pushing of the law and of the transistors at the nominal controls, over
# the supplies of the supply bench, in %, and the model's less the
# transistors' in points
proc bench::pushing {law supply_points} {
    variable vtune_nominal
    variable vb_nominal
    variable pushing_supplies
    set model {}
    set transistors {}
    foreach vdd $pushing_supplies {
        lappend model [list $vdd [fit::frequency $law $vtune_nominal $vb_nominal $vdd]]
        set index [lsearch -real -index 0 $supply_points $vdd]
        if {$index < 0} {
            error "no transistor supply point at $vdd V"
        }
        lappend transistors [lindex $supply_points $index]
    }
    set reference [lindex $pushing_supplies 1]
    set model_pct [measure::pushing_pct $model $reference]
    set transistor_pct [measure::pushing_pct $transistors $reference]
    dict create model $model_pct transistors $transistor_pct \
        difference [expr {$model_pct - $transistor_pct}]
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
    variable supplies
    set directory $::env(SIGNOFF_DIR)
    set vdd0 $::env(SIGNOFF_VDD)
    set schedule [schedule $vdd0]
    set supply_runs [supply_schedules $vdd0]

    set channel [open $deck r]
    set template [read $channel]
    close $channel

    # transistors
    set transistor [simulate $template $schedule $directory staircase_transistors]
    set transistor_supply {}
    foreach vdd $supplies run $supply_runs {
        lappend transistor_supply [list $vdd [lindex [simulate $template $run $directory supply_transistors_$vdd] 0]]
    }

    # fit, then the model over the same staircase and supplies
    set law [fit_law $schedule $transistor $vdd0 $transistor_supply]
    set parameters [file join $directory model_parameters.spice]
    write_parameters $law $parameters
    set model [simulate $template $schedule $directory staircase_model $parameters]
    set model_supply {}
    foreach vdd $supplies run $supply_runs {
        lappend model_supply [list $vdd [lindex [simulate $template $run $directory supply_model_$vdd $parameters] 0]]
    }

    puts "vtune V, vb V, vdd V, role, transistors MHz, model MHz, error %"
    set steps [concat $schedule {*}$supply_runs]
    set references [concat $transistor [lmap point $transistor_supply {lindex $point 1}]]
    set frequencies [concat $model [lmap point $model_supply {lindex $point 1}]]
    foreach step $steps reference $references frequency $frequencies {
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
    set pushing [pushing $law $transistor_supply]
    puts "model_pushing_pct = [format %.3f [dict get $pushing model]]"
    puts "transistor_pushing_pct = [format %.3f [dict get $pushing transistors]]"
    puts "pushing_difference_pct = [format %.3f [dict get $pushing difference]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch bench::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
