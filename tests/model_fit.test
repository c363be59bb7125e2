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

test supply-pushing-known {kd is found from two supplies, either sign} -body {
    set points [lmap vdd {1.08 1.32} {list $vdd [expr {1e-7 * (1.0 - 0.05 * ($vdd - 1.2))}]}]
    set rising [lmap vdd {1.08 1.32} {list $vdd [expr {1e-7 * (1.0 + 0.1 * ($vdd - 1.2))}]}]
    list [format %.3f [fit::supply_pushing 1e-7 1.2 $points]] [format %.3f [fit::supply_pushing 1e-7 1.2 $rising]]
} -result {-0.050 0.100}

test supply-pushing-none {supply points all at vdd0 cannot fix kd} -body {
    fit::supply_pushing 1e-7 1.2 {{1.2 1e-7}}
} -returnCodes error -result {the supply points cannot fix kd}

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

test schedule-typical {fifteen vtune steps, two vb steps and the two other supplies, falling first} -body {
    set schedule [bench::schedule 1.2]
    set roles [lmap step $schedule {dict get $step role}]
    list [llength $schedule] [llength [lsearch -all $roles fit]] [llength [lsearch -all $roles held]] \
        [lmap step [lrange $schedule end-1 end] {dict get $step vdd}] \
        [lmap step [lsearch -all -inline -index 7 $schedule held] {dict get $step vtune}]
} -result {19 9 6 {1.08 1.32} {0.35 0.45 0.55 0.75 0.85 0.95}}

test schedule-slow {at 1.08 V the other supplies are 1.20 and 1.32 V} -body {
    lmap step [lrange [bench::schedule 1.08] end-1 end] {dict get $step vdd}
} -result {1.20 1.32}

test schedule-times {windows follow each other, each after its ramp and settling} -body {
    set time 0.0
    set ok 1
    foreach step [bench::schedule 1.32] {
        dict with step {
            if {abs($begin - $time) > 1e-15 || $start < $begin + $ramp || $end <= $start} {
                set ok 0
            }
            set time $end
        }
    }
    set ok
} -result 1

test schedule-foreign-supply {a corner supply outside the range fails} -body {
    bench::schedule 1.5
} -returnCodes error -match glob -result {the corner's supply 1.5 V is not one of*}

test pwl-steps {a control holds each step's value and moves over the step's ramp} -body {
    set schedule [list \
        [dict create vtune 0.3 vb 1.0 vdd 1.2 begin 0.0 ramp 0.0 start 0.8e-6 end 1.6e-6] \
        [dict create vtune 0.35 vb 1.0 vdd 1.2 begin 1.6e-6 ramp 0.0 start 1.85e-6 end 2.6e-6] \
        [dict create vtune 0.35 vb 1.0 vdd 1.08 begin 2.6e-6 ramp 0.8e-6 start 3.9e-6 end 4.7e-6]]
    list [bench::pwl $schedule vtune] [bench::pwl $schedule vdd]
} -result {{pwl(0 0.3 1.6u 0.3 1.61u 0.35 2.6u 0.35 3.4u 0.35 4.7u 0.35)} {pwl(0 1.2 1.6u 1.2 1.61u 1.2 2.6u 1.2 3.4u 1.08 4.7u 1.08)}}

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
