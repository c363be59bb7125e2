# estimates from .noise of the delay_noise deck: ngspice has no periodic
# noise analysis and its devices are silent in a transient, so neither the
# period jitter nor the frequency noise comes from a simulation of the
# running oscillator's noise
namespace eval jitter {
    variable wide_stages {1 3}
    variable names {wide_noise_uv long_noise_uv slew_1_v_per_us slew_2_v_per_us slew_3_v_per_us slew_4_v_per_us ring_freq_mhz}
    variable signed_names {tail_sensitivity swing_sensitivity nbias_sensitivity_per_v tail_sensitivity_fixed_nbias}

    # the deck's copy of one cell's tail; the ring's four cells average
    # their own units' noise, so the copy's part counts a quarter in power
    variable own_prefix xtail
    variable cells 4

    variable offsets {1e3 1e4 1e5}
    variable spans {10e-6 100e-6}
    variable groups {
        reference {xsink xin xptat}
        ring_core {xcore}
        replica_loop {xota rvref}
        own_units {xtail1 xtail2 xtail3 xtail4 xtail5 xtail6}
    }
}

# the delay_noise deck's figures from its log, each printed once; those in
# names must be positive, those in signed_names any number
proc jitter::read_figures {path} {
    variable names
    variable signed_names
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set figures [dict create]
    foreach line $lines {
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names && $name ni $signed_names} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path: $name is '$value', not a number"
        }
        if {$name in $names && $value <= 0} {
            error "$path: $name is '$value', not a positive number"
        }
        if {[dict exists $figures $name]} {
            error "$path: $name is printed twice"
        }
        dict set figures $name $value
    }
    foreach name [concat $names $signed_names] {
        if {![dict exists $figures $name]} {
            error "$path: no line '$name = number'"
        }
    }
    return $figures
}

# sigma_v in uV over the slew in V/us gives ps; a period holds a rising and
# a falling transition of each of the four stages
proc jitter::estimate {figures} {
    variable wide_stages
    set variance 0.0
    foreach stage {1 2 3 4} {
        set noise [dict get $figures [expr {$stage in $wide_stages ? "wide_noise_uv" : "long_noise_uv"}]]
        set sigma [expr {double($noise) / [dict get $figures slew_${stage}_v_per_us]}]
        set variance [expr {$variance + $sigma * $sigma}]
    }
    set period [expr {sqrt(2.0 * $variance)}]
    return [dict create \
        transition_jitter_ps [expr {sqrt($variance / 4.0)}] \
        period_jitter_ps $period \
        period_jitter_ppm [expr {$period * [dict get $figures ring_freq_mhz]}]]
}

# an ascii noise plot written by ngspice: its vector names and one list of
# values for each frequency
proc jitter::read_raw {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set plot ""
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^Plotname:\s*(.*)$} $line -> plot]} {
            continue
        }
        regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
        regexp {^No\. Points:\s*(\d+)\s*$} $line -> points
        if {$line eq "Variables:"} {
            break
        }
    }
    if {$plot ne "Noise Spectral Density Curves"} {
        error "$path: plot '$plot' is not a noise spectral density"
    }
    if {$count eq "" || $points eq "" || $count < 2 || $points < 1} {
        error "$path: no counts of variables and points"
    }

    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set fields [split [string trim [lindex $lines $index]] \t]
        incr index
        if {[llength $fields] < 2 || [lindex $fields 0] ne $k} {
            error "$path: variable $k is garbled"
        }
        lappend names [lindex $fields 1]
    }
    if {[lindex $names 0] ne "frequency" || "onoise_spectrum" ni $names} {
        error "$path: no frequency or onoise_spectrum"
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "$path: no values after the variables"
    }
    incr index

    set values {}
    foreach line [lrange $lines $index end] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend values [lindex [split $line \t] end]
        }
    }
    if {[llength $values] != $count * $points} {
        error "$path: [llength $values] values, not $count times $points"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value] || $value < 0} {
            error "$path: value '$value' is not a noise density"
        }
    }

    set rows {}
    set previous 0.0
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $values [expr {$point * $count}] [expr {($point + 1) * $count - 1}]]
        if {[lindex $row 0] <= $previous} {
            error "$path: frequencies do not rise"
        }
        set previous [lindex $row 0]
        lappend rows $row
    }
    return [dict create names $names rows $rows]
}

# the whole-device vectors: a device's parts (onoise_DEVICE_flicker ...)
# carry its name and an underscore
proc jitter::devices {names} {
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set devices {}
    foreach name $names {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        set stem $name
        while {[set cut [string last _ $stem]] > [string length onoise]} {
            set stem [string range $stem 0 [expr {$cut - 1}]]
            if {[dict exists $known $stem]} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    return $devices
}

# top-level instance a device vector belongs to: onoise_n.xcore.x12.n... is
# xcore, onoise_rvref is rvref
proc jitter::block {name} {
    set path [split [string range $name [string length onoise_] end] .]
    return [expr {[llength $path] > 1 ? [lindex $path 1] : [lindex $path 0]}]
}

# density of each row with the own units' part scaled to the average over
# the cells, and each group's share of the power; the devices' parts must
# add up to ngspice's own total
proc jitter::spectrum {raw} {
    variable own_prefix
    variable cells
    variable groups
    set names [dict get $raw names]
    set devices [devices $names]
    set columns {}
    foreach device $devices {
        lappend columns [lsearch -exact $names $device] [block $device]
    }
    set total_column [lsearch -exact $names onoise_spectrum]

    set spectrum {}
    set shares {}
    foreach row [dict get $raw rows] {
        set power 0.0
        set whole 0.0
        set group_power [dict create]
        foreach {column block} $columns {
            set density [lindex $row $column]
            set part [expr {$density * $density}]
            set whole [expr {$whole + $part}]
            if {[string match ${own_prefix}* $block]} {
                set part [expr {$part / $cells}]
            }
            set power [expr {$power + $part}]
            set group other
            dict for {name members} $groups {
                if {$block in $members} {
                    set group $name
                }
            }
            if {![dict exists $group_power $group]} {
                dict set group_power $group 0.0
            }
            dict set group_power $group [expr {[dict get $group_power $group] + $part}]
        }
        set total [lindex $row $total_column]
        if {abs($whole - $total * $total) > 1e-3 * $total * $total} {
            error "the devices' parts add up to [format %.4g [expr {sqrt($whole)}]], not to the total [format %.4g $total]"
        }
        if {$power <= 0} {
            error "the spectrum is zero at [lindex $row 0] Hz"
        }
        lappend spectrum [lindex $row 0] [expr {sqrt($power)}]
        set row_shares [dict create]
        dict for {group part} $group_power {
            dict set row_shares $group [expr {100.0 * $part / $power}]
        }
        lappend shares $row_shares
    }
    return [dict create spectrum $spectrum shares $shares]
}

# density at frequency, straight between points on log-log axes
proc jitter::at {spectrum frequency} {
    set first [lindex $spectrum 0]
    set last [lindex $spectrum end-1]
    if {$frequency < $first || $frequency > $last} {
        error "$frequency Hz is outside the spectrum, $first to $last Hz"
    }
    foreach {f1 d1} [lrange $spectrum 0 end-2] {f2 d2} [lrange $spectrum 2 end] {
        if {$f2 eq ""} {
            break
        }
        if {$frequency <= $f2} {
            set slope [expr {log($d2 / $d1) / log($f2 / $f1)}]
            return [expr {$d1 * pow($frequency / $f1, $slope)}]
        }
    }
    return [lindex $spectrum end]
}

# rms time error accumulated over tau from a fractional frequency density
# in 1/sqrt(Hz): the integral of S_y (sin(pi f tau)/(pi f))^2 over the
# spectrum, by trapezoids no wider than 1 % of f or a fortieth of 1/tau;
# above 100/tau the sine squared is taken at its mean of one half
proc jitter::accumulated {spectrum tau} {
    set first [lindex $spectrum 0]
    set last [lindex $spectrum end-1]
    set pi [expr {acos(-1.0)}]
    set index 0
    set f1 [lindex $spectrum 0]
    set d1 [lindex $spectrum 1]
    set f2 [lindex $spectrum 2]
    set d2 [lindex $spectrum 3]
    set slope [expr {log($d2 / $d1) / log($f2 / $f1)}]

    set sum 0.0
    set frequency $first
    set previous ""
    while {1} {
        while {$frequency > $f2 && $index + 5 < [llength $spectrum]} {
            incr index 2
            set f1 $f2
            set d1 $d2
            set f2 [lindex $spectrum $index+2]
            set d2 [lindex $spectrum $index+3]
            set slope [expr {log($d2 / $d1) / log($f2 / $f1)}]
        }
        set density [expr {$d1 * pow($frequency / $f1, $slope)}]
        set x [expr {$pi * $frequency * $tau}]
        if {$frequency * $tau > 100.0} {
            set weight [expr {0.5 / ($pi * $frequency) ** 2}]
        } else {
            set weight [expr {(sin($x) / ($pi * $frequency)) ** 2}]
        }
        set value [expr {$density * $density * $weight}]
        if {$previous ne ""} {
            set sum [expr {$sum + 0.5 * ($value + [lindex $previous 1]) * ($frequency - [lindex $previous 0])}]
        }
        if {$frequency >= $last} {
            break
        }
        set previous [list $frequency $value]
        set step [expr {0.01 * $frequency}]
        if {$frequency * $tau <= 100.0 && $step > 0.025 / $tau} {
            set step [expr {0.025 / $tau}]
        }
        set frequency [expr {min($frequency + $step, $last)}]
    }
    return [expr {sqrt($sum)}]
}

# frequency noise, phase noise and accumulated jitter from the fractional
# frequency spectrum, with the white period jitter of the delay cells
proc jitter::frequency_noise {spectrum frequency period_jitter} {
    variable offsets
    variable spans
    set result [dict create]
    foreach offset $offsets {
        set density [at $spectrum $offset]
        set label [expr {int($offset / 1e3)}]khz
        dict set result freq_noise_${label}_hz [expr {$frequency * $density}]
        dict set result phase_noise_${label}_dbc [expr {10.0 * log10(($frequency * $density) ** 2 / (2.0 * $offset * $offset))}]
    }
    dict set result white_floor_hz [expr {$frequency * sqrt(2.0 * $period_jitter ** 2 * $frequency)}]
    foreach span $spans {
        set label [expr {int(round($span * 1e6))}]us
        set bias [accumulated $spectrum $span]
        set white [expr {$period_jitter * sqrt($span * $frequency)}]
        dict set result bias_jitter_${label}_ns [expr {1e9 * $bias}]
        dict set result jitter_${label}_ns [expr {1e9 * sqrt($bias * $bias + $white * $white)}]
    }
    return $result
}

# one cell's tail current noise at 10 kHz: the copy's own units, and the
# rest, which every cell shares
proc jitter::tail_noise {raw} {
    variable own_prefix
    set names [dict get $raw names]
    set row ""
    foreach candidate [dict get $raw rows] {
        if {abs([lindex $candidate 0] / 1e4 - 1.0) < 1e-6} {
            set row $candidate
        }
    }
    if {$row eq ""} {
        error "the tail current's noise has no point at 10 kHz"
    }
    set own 0.0
    set common 0.0
    foreach device [devices $names] {
        set density [lindex $row [lsearch -exact $names $device]]
        if {[string match ${own_prefix}* [block $device]]} {
            set own [expr {$own + $density * $density}]
        } else {
            set common [expr {$common + $density * $density}]
        }
    }
    if {$own <= 0 || $common <= 0} {
        error "the tail current's noise lacks its own or its common part"
    }
    # tail_ua carries 1 V for each uA
    return [dict create tail_common_10khz_pa [expr {1e6 * sqrt($common)}] tail_own_10khz_pa [expr {1e6 * sqrt($own)}]]
}

proc jitter::main {directory} {
    set figures [read_figures [file join $directory run.log]]
    set result [estimate $figures]
    set frequency [expr {1e6 * [dict get $figures ring_freq_mhz]}]
    set fm [spectrum [read_raw [file join $directory fm_noise.raw]]]
    set result [dict merge $result \
        [frequency_noise [dict get $fm spectrum] $frequency [expr {1e-12 * [dict get $result period_jitter_ps]}]] \
        [tail_noise [read_raw [file join $directory tail_noise.raw]]]]

    # each group's share of the frequency noise power at 10 kHz
    set spectrum [dict get $fm spectrum]
    foreach {f density} $spectrum row_shares [dict get $fm shares] {
        if {abs($f / 1e4 - 1.0) < 1e-6} {
            dict for {group share} $row_shares {
                dict set result share_10khz_${group}_pct $share
            }
        }
    }
    dict for {name value} $result {
        puts "$name = [format %.4g $value]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set directory [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {[catch {jitter::main $directory} message]} {
        puts stderr "jitter: $message"
        exit 1
    }
}
