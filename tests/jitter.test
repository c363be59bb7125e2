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
tail_sensitivity = 0.77
swing_sensitivity = -0.245
nbias_sensitivity_per_v = 2.54
tail_sensitivity_fixed_nbias = -0.085
}

proc rounded {result} {
    set shown {}
    dict for {name value} $result {
        lappend shown $name [format %.2f $value]
    }
    return $shown
}

# an ascii noise plot as ngspice writes it; rows hold one value a name
proc raw_text {names rows {plot "Noise Spectral Density Curves"}} {
    set text "Title: test\nDate: today\nPlotname: $plot\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\tvoltage-density\n"
        incr index
    }
    append text "Values:\n"
    set point 0
    foreach row $rows {
        append text " $point"
        foreach value $row {
            append text "\t[format %.15e $value]\n"
        }
        incr point
    }
    return $text
}

# a common device with two parts, one tail copy unit and a silent resistor;
# the copy's part counts a quarter in power, so the density is
# sqrt(3^2 + 4^2/4) = sqrt(13) uV
set device_names {frequency inoise_spectrum onoise_n.xcore.x1.nsg13_lv_pmos onoise_n.xcore.x1.nsg13_lv_pmos_flicker onoise_n.xcore.x1.nsg13_lv_pmos_idid onoise_n.xtail1.nsg13_lv_pmos onoise_n.xtail1.nsg13_lv_pmos_flicker onoise_rvref onoise_spectrum}
proc device_row {frequency common own} {
    list $frequency 1.0 $common [expr {0.8 * $common}] [expr {0.6 * $common}] $own $own 0.0 [expr {hypot($common, $own)}]
}

# a spectrum as frequency and density pairs, 20 points a decade
proc spectrum_of {low high density} {
    set spectrum {}
    for {set k 0} {1} {incr k} {
        set frequency [expr {$low * pow(10.0, $k / 20.0)}]
        if {$frequency > $high * 1.0001} {
            break
        }
        lappend spectrum $frequency [apply $density $frequency]
    }
    return $spectrum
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

test figures-signed {the sensitivities are read with their signs} -body {
    set figures [jitter::read_figures [write_file [scratch run.log] $known_log]]
    list [dict get $figures swing_sensitivity] [dict get $figures tail_sensitivity_fixed_nbias]
} -result {-0.245 -0.085}

test figures-missing-line {a log without one of the figures fails} -body {
    jitter::read_figures [write_file [scratch run.log] [string map {"slew_3_v_per_us = 8\n" ""} $known_log]]
} -returnCodes error -match glob -result {*no line 'slew_3_v_per_us = number'}

test figures-missing-sensitivity {a log without a sensitivity fails} -body {
    jitter::read_figures [write_file [scratch run.log] [string map {"nbias_sensitivity_per_v = 2.54\n" ""} $known_log]]
} -returnCodes error -match glob -result {*no line 'nbias_sensitivity_per_v = number'}

test figures-garbled {an empty, negative, nan or repeated figure fails} -body {
    set results {}
    foreach text [list \
        [string map {"wide_noise_uv = 500" "wide_noise_uv = "} $known_log] \
        [string map {"slew_2_v_per_us = 12" "slew_2_v_per_us = -12"} $known_log] \
        [string map {"swing_sensitivity = -0.245" "swing_sensitivity = nan"} $known_log] \
        "$known_log\nlong_noise_uv = 610\n"] {
        lappend results [catch {jitter::read_figures [write_file [scratch run.log] $text]}]
    }
    set results
} -result {1 1 1 1}

test log-missing {a run folder without its log fails} -body {
    jitter::main [scratch absent]
} -returnCodes error -match glob -result {cannot read *run.log}

test accumulated-flat {a flat spectrum accumulates S tau / 2} -body {
    # 1e-7 per root hertz from 1 Hz to 100 MHz over 10 us: sqrt(1e-14 * 5e-6) = 223.6 ps
    set spectrum [spectrum_of 1.0 1e8 {frequency {expr {1e-7}}}]
    set sigma [jitter::accumulated $spectrum 10e-6]
    list [expr {abs($sigma / sqrt(1e-14 * 10e-6 / 2.0) - 1.0) < 0.01}] [format %.1f [expr {$sigma * 1e12}]]
} -result {1 223.6}

test accumulated-flicker {a 1/f spectrum accumulates h tau^2 (ln(1/(pi f_low tau)) + 3/2 - gamma - ln 2)} -body {
    # h = 1e-10 from 1 Hz: over 10 us, sqrt(1e-10 * 1e-10 * 10.598) = 0.326 ns;
    # over 100 us, sqrt(1e-10 * 1e-8 * 8.296) = 2.880 ns
    set spectrum [spectrum_of 1.0 1e8 {frequency {expr {sqrt(1e-10 / $frequency)}}}]
    set results {}
    foreach tau {10e-6 100e-6} {
        set pi [expr {acos(-1.0)}]
        set known [expr {sqrt(1e-10 * $tau * $tau * (log(1.0 / ($pi * $tau)) + 1.5 - 0.5772156649 - log(2.0)))}]
        set sigma [jitter::accumulated $spectrum $tau]
        lappend results [expr {abs($sigma / $known - 1.0) < 0.01}] [format %.3f [expr {$sigma * 1e9}]]
    }
    set results
} -result {1 0.326 1 2.880}

test at-power-law {the density between points follows a straight line on log-log axes} -body {
    set spectrum {1e3 1e-6 1e5 1e-7}
    list [format %.4g [jitter::at $spectrum 1e4]] [format %.4g [jitter::at $spectrum 1e3]] \
        [catch {jitter::at $spectrum 10.0}]
} -result {3.162e-07 1e-06 1}

test frequency-noise-known {a flat spectrum and a known period jitter give their figures} -body {
    # 1e-6 at 8 MHz is 8 Hz/rtHz, -44.95 dBc/Hz at 1 kHz, -84.95 at 100 kHz;
    # 100 ps a period over 80 periods is 894.4 ps, with 2.236 ns of flat noise
    set spectrum [spectrum_of 1.0 1e8 {frequency {expr {1e-6}}}]
    set result [jitter::frequency_noise $spectrum 8e6 100e-12]
    set shown {}
    foreach name {freq_noise_1khz_hz freq_noise_100khz_hz phase_noise_1khz_dbc phase_noise_100khz_dbc white_floor_hz bias_jitter_10us_ns jitter_10us_ns} {
        lappend shown [format %.4g [dict get $result $name]]
    }
    set shown
} -result {8 8 -44.95 -84.95 3.2 2.236 2.408}

test spectrum-own-share {the tail copy's part counts a quarter in power and the parts are not counted twice} -body {
    set raw [jitter::read_raw [write_file [scratch fm.raw] [raw_text $device_names \
        [list [device_row 1e3 3e-6 4e-6] [device_row 1e4 3e-7 4e-7]]]]]
    set result [jitter::spectrum $raw]
    set shares [lindex [dict get $result shares] 0]
    list [format %.4g [lindex [dict get $result spectrum] 1]] [format %.4g [lindex [dict get $result spectrum] 3]] \
        [format %.1f [dict get $shares ring_core]] [format %.1f [dict get $shares own_units]]
} -result {3.606e-06 3.606e-07 69.2 30.8}

test spectrum-parts-mismatch {devices that do not add up to the total fail} -body {
    set row [device_row 1e3 3e-6 4e-6]
    lset row end 1e-5
    jitter::spectrum [jitter::read_raw [write_file [scratch fm.raw] [raw_text $device_names [list $row]]]]
} -returnCodes error -match glob -result {the devices' parts add up to*}

test spectrum-zero {a spectrum of zeros fails} -body {
    jitter::spectrum [jitter::read_raw [write_file [scratch fm.raw] [raw_text $device_names [list [device_row 1e3 0.0 0.0]]]]]
} -returnCodes error -match glob -result {the spectrum is zero*}

test raw-garbled {a truncated, nan, unordered or wrong plot fails} -body {
    set good [raw_text $device_names [list [device_row 1e3 3e-6 4e-6] [device_row 1e4 3e-7 4e-7]]]
    set results {}
    foreach text [list \
        [string range $good 0 end-40] \
        [string map {3.000000000000000e-06 nan} $good] \
        [raw_text $device_names [list [device_row 1e4 3e-6 4e-6] [device_row 1e3 3e-7 4e-7]]] \
        [raw_text $device_names [list [device_row 1e3 3e-6 4e-6]] "Transient Analysis"] \
        [string map {"No. Points: 2" "No. Points: 3"} $good]] {
        lappend results [catch {jitter::read_raw [write_file [scratch fm.raw] $text]}]
    }
    lappend results [catch {jitter::read_raw [scratch absent.raw]}]
} -result {1 1 1 1 1 1}

test tail-noise-parts {the tail current's common and own parts at 10 kHz, in pA} -body {
    set raw [jitter::read_raw [write_file [scratch tail.raw] [raw_text $device_names \
        [list [device_row 1e3 9e-6 9e-6] [device_row 1e4 3e-6 1.2e-6] [device_row 1e5 1e-6 1e-6]]]]]
    rounded [jitter::tail_noise $raw]
} -result {tail_common_10khz_pa 3.00 tail_own_10khz_pa 1.20}

test tail-noise-no-10khz {a tail spectrum without 10 kHz fails} -body {
    jitter::tail_noise [jitter::read_raw [write_file [scratch tail.raw] [raw_text $device_names [list [device_row 1e3 3e-6 1e-6]]]]]
} -returnCodes error -match glob -result {*no point at 10 kHz}

test main-missing-raw {a run folder with its log but no frequency noise fails} -body {
    file delete -force [scratch run]
    write_file [scratch run/run.log] $known_log
    jitter::main [scratch run]
} -returnCodes error -match glob -result {cannot read *fm_noise.raw}

file delete -force [scratch {}]
cleanupTests
