package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts jitter.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc scratch {name} {
    file join [configure -tmpdir] jitter $name
}

# stage noise over slew: 50, 50, 62.5 and 100 ps
set known_log {balanced_level_v = 0.104408
wide_noise_uv = 500
long_noise_uv = 600
rppd_noise_ratio = 1.0001
ta = 3.0949e-06
ring_freq_mhz = 8.0
tr = 3.0094e-06
slew_1_v_per_us = 10
slew_2_v_per_us = 12
slew_3_v_per_us = 8
slew_4_v_per_us = 6
}

proc rounded {result} {
    set shown {}
    dict for {name value} $result {
        lappend shown $name [format %.2f $value]
    }
    return $shown
}

test estimate-known {known noise and slews give the period jitter of eight transitions} -body {
    rounded [jitter::estimate [jitter::read_figures [write_file [scratch run.log] $known_log]]]
} -result {transition_jitter_ps 68.75 period_jitter_ps 194.45 period_jitter_ppm 1555.63}

test estimate-sizes {stages 1 and 3 take the wide cell's noise, 2 and 4 the long one's} -body {
    set figures [jitter::read_figures [write_file [scratch run.log] $known_log]]
    set swapped [dict replace $figures wide_noise_uv 600 long_noise_uv 500]
    list [format %.2f [dict get [jitter::estimate $figures] period_jitter_ps]] \
        [format %.2f [dict get [jitter::estimate $swapped] period_jitter_ps]]
} -result {194.45 189.24}

test figures-missing-line {a log without one of the figures fails} -body {
    jitter::read_figures [write_file [scratch run.log] [string map {"slew_3_v_per_us = 8\n" ""} $known_log]]
} -returnCodes error -match glob -result {*no line 'slew_3_v_per_us = number'}

test figures-garbled {an empty, negative or repeated figure fails} -body {
    set results {}
    foreach text [list \
        [string map {"wide_noise_uv = 500" "wide_noise_uv = "} $known_log] \
        [string map {"slew_2_v_per_us = 12" "slew_2_v_per_us = -12"} $known_log] \
        "$known_log\nlong_noise_uv = 610\n"] {
        lappend results [catch {jitter::read_figures [write_file [scratch run.log] $text]}]
    }
    set results
} -result {1 1 1}

test log-missing {a run folder without its log fails} -body {
    jitter::main [scratch absent]
} -returnCodes error -match glob -result {cannot read *run.log}

file delete -force [scratch {}]
cleanupTests
