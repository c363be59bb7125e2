package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model bench.tcl]

# a law on the fit's grid, so that the fit can find it exactly
set known [dict create t0 100e-9 t1 -10e-9 t2 90e-9 vc 0.7 w 0.06 kb 0.2 vb0 1.0 kd -0.05 vdd0 1.2]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc step_points {law vtunes} {
    lmap vtune $vtunes {list $vtune [fit::step_period $law $vtune]}
}

test solve-known {a 3 by 3 system with a known solution} -body {
    lmap x [fit::solve {{2 1 1} {1 3 2} {1 0 0}} {4 5 6}] {format %.6g $x}
} -result {6 15 -23}

test solve-singular {a singular system fails} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {singular system}

test step-law-recovers {the fit finds a known law from nine points} -body {
    set law [fit::step_law [step_points $known {0.30 0.40 0.50 0.60 0.65 0.70 0.80 0.90 1.00}]]
    list [close_to [dict get $law t0] 100e-9 1e-6] [close_to [dict get $law t1] -10e-9 1e-5] \
        [close_to [dict get $law t2] 90e-9 1e-6] [format %.3f [dict get $law vc]] [format %.4f [dict get $law w]]
} -result {1 1 1 0.700 0.0600}

test step-law-rising {a step the other way (frequency rising with vtune) is found too} -body {
    set other [dict replace $known t2 -90e-9 t0 190e-9 vc 0.55]
    set law [fit::step_law [step_points $other {0.30 0.40 0.50 0.60 0.65 0.70 0.80 0.90 1.00}]]
    list [close_to [dict get $law t2] -90e-9 1e-6] [format %.3f [dict get $law vc]]
} -result {1 0.550}

test step-law-few {four points cannot fix the law} -body {
    fit::step_law [step_points $known {0.3 0.5 0.7 0.9}]
} -returnCodes error -result {4 points cannot fix five parameters}

test step-law-garbled {a point that is not a number fails} -body {
    fit::step_law {{0.3 1e-7} {0.4 1e-7} {0.5 x} {0.6 1e-7} {0.7 1e-7}}
} -returnCodes error -result {point '0.5 x' is not a vtune and a period}

test well-shift-known {kb is found from two vb points, either sign} -body {
    set nominal [fit::step_period $known 0.65]
    set points [lmap vb {0.9 1.1} {
        list $vb [fit::step_period $known [expr {0.65 - 0.2 * ($vb - 1.0)}]]
    }]
    set negative [lmap vb {0.9 1.1} {
        list $vb [fit::step_period $known [expr {0.65 + 0.1 * ($vb - 1.0)}]]
    }]
    list [format %.2f [fit::well_shift $known 0.65 $nominal 1.0 $points]] \
        [format %.2f [fit::well_shift $known 0.65 $nominal 1.0 $negative]]
} -result {0.20 -0.10}

test supply-coefficient-known {kd is found from three settled supplies, either sign} -body {
    set falling [lmap vdd {1.08 1.20 1.32} {list $vdd [expr {1e-7 * (1.0 - 0.05 * ($vdd - 1.2))}]}]
    set rising [lmap vdd {1.32 1.08 1.20} {list $vdd [expr {1e-7 * (1.0 + 0.1 * ($vdd - 1.2))}]}]
    list [format %.4f [fit::supply_coefficient 1.2 $falling]] [format %.4f [fit::supply_coefficient 1.2 $rising]]
} -result {-0.0500 0.1000}

test supply-coefficient-end {kd is relative to the period at vdd0, here the low end} -body {
    set points [lmap vdd {1.08 1.20 1.32} {list $vdd [expr {2e-7 * (1.0 - 0.04 * ($vdd - 1.08))}]}]
    format %.4f [fit::supply_coefficient 1.08 $points]
} -result -0.0400

test supply-coefficient-line {a bowed set of points gives the slope of its line over its mean} -body {
    set points {{1.08 1.01e-7} {1.20 0.99e-7} {1.32 0.97e-7}}
    set bowed {{1.08 1.01e-7} {1.20 1.02e-7} {1.32 0.97e-7}}
    list [format %.4f [fit::supply_coefficient 1.2 $points]] \
        [format %.4f [fit::supply_coefficient 1.2 $bowed]]
} -result [list [format %.4f [expr {-0.04e-7 / 0.24 / 0.99e-7}]] [format %.4f [expr {-0.04e-7 / 0.24 / 1.0e-7}]]]

test supply-coefficient-one-supply {supply points all at one supply cannot fix kd} -body {
    fit::supply_coefficient 1.2 {{1.2 1e-7} {1.2 1.01e-7}}
} -returnCodes error -result {the supply points cannot fix kd}

test supply-coefficient-garbled {a supply point that is not a number fails} -body {
    fit::supply_coefficient 1.2 {{1.08 1e-7} {1.20 x} {1.32 1e-7}}
} -returnCodes error -result {supply point '1.20 x' is not a supply and a period}

test supply-coefficient-short {a supply point without its period fails} -body {
    fit::supply_coefficient 1.2 {{1.08 1e-7} {1.20} {1.32 1e-7}}
} -returnCodes error -result {supply point '1.20' is not a supply and a period}

test frequency-whole-law {vb and vdd move the law as written} -body {
    set nominal [fit::frequency $known 0.65 1.0 1.2]
    set shifted [fit::frequency $known 0.65 1.1 1.2]
    set pushed [fit::frequency $known 0.65 1.0 1.32]
    list [close_to $nominal [expr {1.0 / [fit::step_period $known 0.65]}] 1e-12] \
        [close_to $shifted [expr {1.0 / [fit::step_period $known 0.63]}] 1e-9] \
        [close_to $pushed [expr {$nominal / (1.0 - 0.05 * 0.12)}] 1e-9]
} -result {1 1 1}

test kvco-ratio-linear {a linear period law has a gain ratio of (T high / T low) squared} -body {
    set linear [dict create t0 100e-9 t1 100e-9 t2 0.0 vc 0.7 w 0.06]
    format %.4f [fit::kvco_ratio $linear 0.3 1.0 0.005]
} -result [format %.4f [expr {(200.0 / 130.0) ** 2}]]

test kvco-ratio-flat {a law whose gain reaches zero has no ratio} -body {
    fit::kvco_ratio [dict create t0 100e-9 t1 0.0 t2 0.0 vc 0.7 w 0.06] 0.3 1.0 0.05
} -returnCodes error -match glob -result {the tuning gain reaches zero*}

test schedule-typical {fifteen vtune steps and two vb steps, all at the corner's supply} -body {
    set schedule [bench::schedule 1.2]
    set roles [lmap step $schedule {dict get $step role}]
    list [llength $schedule] [llength [lsearch -all $roles fit]] [llength [lsearch -all $roles held]] \
        [lmap step [lrange $schedule end-1 end] {dict get $step vb}] \
        [lsort -unique [lmap step $schedule {dict get $step vdd}]] \
        [lmap step [lsearch -all -inline -index 7 $schedule held] {dict get $step vtune}]
} -result {17 9 6 {0.9 1.1} 1.2 {0.35 0.45 0.55 0.75 0.85 0.95}}

test schedule-times {windows follow each other, each after its settling} -body {
    set time 0.0
    set ok 1
    foreach step [bench::schedule 1.32] {
        dict with step {
            if {abs($begin - $time) > 1e-15 || $start < $begin + 0.2e-6 || $end <= $start} {
                set ok 0
            }
            set time $end
        }
    }
    set ok
} -result 1

test supply-schedules {one run at each supply from the enabled state, settled before its window} -body {
    set runs [bench::supply_schedules 1.08]
    list [llength $runs] [lmap run $runs {llength $run}] [lmap run $runs {dict get [lindex $run 0] vdd}] \
        [lsort -unique [lmap run $runs {dict get [lindex $run 0] vtune}]] \
        [lsort -unique [lmap run $runs {format %.2g [dict get [lindex $run 0] start]}]] \
        [lsort -unique [lmap run $runs {dict get [lindex $run 0] role}]]
} -result {5 {1 1 1 1 1} {1.08 1.14 1.20 1.26 1.32} 0.65 1.2e-06 supply}

test supply-schedules-halves {each half of a supply window holds four edges at 6 MHz} -body {
    set step [lindex [bench::supply_schedules 1.2] 0 0]
    expr {([dict get $step end] - [dict get $step start]) / 2.0 * 6.0e6 >= 4.0}
} -result 1

test supply-schedules-foreign {a corner supply outside the range fails} -body {
    bench::supply_schedules 1.5
} -returnCodes error -match glob -result {the corner's supply 1.5 V is not one of*}

test pwl-steps {a control holds each step's value and steps in 10 ns} -body {
    set schedule [list \
        [dict create vtune 0.3 vb 1.0 vdd 1.2 begin 0.0 start 0.8e-6 end 1.6e-6] \
        [dict create vtune 0.35 vb 1.0 vdd 1.2 begin 1.6e-6 start 1.85e-6 end 2.6e-6] \
        [dict create vtune 0.35 vb 0.9 vdd 1.2 begin 2.6e-6 start 2.9e-6 end 3.7e-6]]
    list [bench::pwl $schedule vtune] [bench::pwl $schedule vb]
} -result {{pwl(0 0.3 1.6u 0.3 1.61u 0.35 2.6u 0.35 2.61u 0.35 3.7u 0.35)} {pwl(0 1.0 1.6u 1.0 1.61u 1.0 2.6u 1.0 2.61u 0.9 3.7u 0.9)}}

test pwl-one-step {a supply run holds its supply from the start} -body {
    bench::pwl [lindex [bench::supply_schedules 1.2] 4] vdd
} -result {pwl(0 1.32 2.533u 1.32)}

# clk record as ngspice's wrdata writes it, 0 to 1.2 V with linear edges of
# 2 % of a period, at frequency until change and at frequency times ratio
# after it
proc clock_file {name frequency change ratio stop} {
    set lines [list "time v(clk)"]
    for {set i 0} {$i * 0.5e-9 <= $stop} {incr i} {
        set time [expr {$i * 0.5e-9}]
        if {$time < $change} {
            set phase [expr {$frequency * $time}]
        } else {
            set phase [expr {$frequency * $change + $frequency * $ratio * ($time - $change)}]
        }
        set fraction [expr {$phase - floor($phase)}]
        if {$fraction < 0.5} {
            set value [expr {1.2 * min(1.0, $fraction / 0.02)}]
        } else {
            set value [expr {1.2 * max(0.0, 1.0 - ($fraction - 0.5) / 0.02)}]
        }
        lappend lines [format "%.6e %.6e" $time $value]
    }
    set path [makeFile {} $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test frequencies-supply {a settled supply run gives its frequency, 8 or 6 MHz} -body {
    set run [bench::supply_schedules 1.2]
    list [format %.5g [bench::frequencies [clock_file steady.txt 8e6 1 1.0 2.6e-6] [lindex $run 2]]] \
        [format %.5g [bench::frequencies [clock_file slow.txt 6e6 1 1.0 2.6e-6] [lindex $run 2]]]
} -result {8e+06 6e+06}

test frequencies-unsettled {a supply run whose clock speeds up by 1 % inside its window fails} -body {
    bench::frequencies [clock_file drifting.txt 8e6 1.87e-6 1.01 2.6e-6] [lindex [bench::supply_schedules 1.2] 2]
} -returnCodes error -match glob -result {the frequency moved by +0.99* %*more than 0.05 %}

test frequencies-staircase {a staircase step takes its window alone, with no settling check} -body {
    set step [dict create vtune 0.3 vb 1.0 vdd 1.2 role fit begin 0.0 start 0.2e-6 end 0.9e-6]
    list [format %.5g [bench::frequencies [clock_file late.txt 8e6 0.95e-6 1.01 1.2e-6] [list $step]]] \
        [catch {bench::frequencies [clock_file early.txt 8e6 0.55e-6 1.01 1.2e-6] [list $step]}]
} -result {8e+06 0}

test frequencies-missing {a run without its record fails} -body {
    bench::frequencies [file join [temporaryDirectory] absent.txt] [lindex [bench::supply_schedules 1.2] 2]
} -returnCodes error -match glob -result {cannot read *absent.txt}

test fit-law-supply {the law takes kd from the supply runs and the rest from the staircase} -body {
    set schedule [bench::schedule 1.2]
    set frequencies [lmap step $schedule {
        fit::frequency $known [dict get $step vtune] [dict get $step vb] [dict get $step vdd]
    }]
    set supply_points [lmap vdd {1.08 1.20 1.32} {list $vdd [fit::frequency $known 0.65 1.0 $vdd]}]
    set law [bench::fit_law $schedule $frequencies 1.2 $supply_points]
    list [format %.3f [dict get $law kd]] [format %.2f [dict get $law kb]] [format %.3f [dict get $law vc]]
} -result {-0.050 0.20 0.700}

test fit-law-supply-missing {a law without its supply points fails} -body {
    set schedule [bench::schedule 1.2]
    set frequencies [lmap step $schedule {
        fit::frequency $known [dict get $step vtune] [dict get $step vb] [dict get $step vdd]
    }]
    bench::fit_law $schedule $frequencies 1.2 {}
} -returnCodes error -result {the supply points cannot fix kd}

test pushing-law-known {the law's pushing follows kd, and the difference is the model's less the transistors'} -body {
    set transistors [lmap vdd {1.08 1.20 1.32} {list $vdd [expr {8e6 * (1.0 + 0.04 * ($vdd - 1.2))}]}]
    lmap kd {-0.05 -0.10 -0.02 0.05} {
        set pushing [bench::pushing [dict replace $known kd $kd] $transistors]
        lmap name {model transistors difference} {format %.3f [dict get $pushing $name]}
    }
} -result {{1.200 0.960 0.240} {2.400 0.960 1.440} {0.480 0.960 -0.480} {1.200 0.960 0.240}}

test pushing-law-order {the transistors' supply points may come in any order} -body {
    set transistors [lmap vdd {1.32 1.08 1.20} {list $vdd [expr {8e6 * (1.0 + 0.04 * ($vdd - 1.2))}]}]
    format %.3f [dict get [bench::pushing $known $transistors] difference]
} -result 0.240

test pushing-law-ends {only 1.08, 1.20 and 1.32 V count, as on the supply bench} -body {
    set transistors {{1.08 7.96e6} {1.14 7.5e6} {1.20 8.0e6} {1.26 8.6e6} {1.32 8.04e6}}
    format %.3f [dict get [bench::pushing $known $transistors] transistors]
} -result 1.000

test pushing-law-bowed {a peak at 1.20 V counts in the transistors' pushing and not in the linear law's} -body {
    set transistors {{1.08 7.96e6} {1.20 8.10e6} {1.32 8.04e6}}
    lmap name {transistors difference} {format %.3f [dict get [bench::pushing $known $transistors] $name]}
} -result {1.728 -0.528}

test pushing-law-missing {transistors without the 1.20 V point give no comparison} -body {
    bench::pushing $known {{1.08 7.9e6} {1.14 7.95e6} {1.26 8.0e6} {1.32 8.0e6}}
} -returnCodes error -result {no transistor supply point at 1.20 V}

test error-held-worst {the largest error over held-out steps, whichever comes first} -body {
    set schedule [lmap role {fit held held fit} {dict create role $role}]
    list [format %.2f [bench::error_pct $schedule {8e6 8e6 8e6 8e6} {9e6 8.08e6 7.8e6 8e6}]] \
        [format %.2f [bench::error_pct $schedule {8e6 8e6 8e6 8e6} {9e6 7.8e6 8.08e6 8e6}]]
} -result {2.50 2.50}

test error-none-held {a staircase with no held-out step fails} -body {
    bench::error_pct [list [dict create role fit]] {8e6} {8e6}
} -returnCodes error -result {the staircase holds out no step}

test vb-gain-sign {the vb gain is high vb less low vb, in either order of the steps} -body {
    set nominal [dict create role fit vtune 0.65 vb 1.0]
    set low [dict create role well vtune 0.65 vb 0.9]
    set high [dict create role well vtune 0.65 vb 1.1]
    list [format %.2f [bench::vb_gain_pct [list $nominal $low $high] {8e6 7.8e6 8.2e6}]] \
        [format %.2f [bench::vb_gain_pct [list $nominal $high $low] {8e6 8.2e6 7.8e6}]] \
        [format %.2f [bench::vb_gain_pct [list $nominal $low $high] {8e6 8.2e6 7.8e6}]]
} -result {5.00 5.00 -5.00}

test vb-gain-missing {a staircase without its vb steps fails} -body {
    bench::vb_gain_pct [list [dict create role fit vtune 0.65 vb 1.0]] {8e6}
} -returnCodes error -result {the staircase needs two vb steps and the nominal step}

cleanupTests
