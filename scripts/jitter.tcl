namespace eval jitter {
    variable wide_stages {1 3}
    variable names {wide_noise_uv long_noise_uv slew_1_v_per_us slew_2_v_per_us slew_3_v_per_us slew_4_v_per_us ring_freq_mhz}
}

# the delay_noise deck's figures from its log, each printed once as a positive number
proc jitter::read_figures {path} {
    variable names
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set figures [dict create]
    foreach line $lines {
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(\S*)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $name is '$value', not a positive number"
        }
        if {[dict exists $figures $name]} {
            error "$path: $name is printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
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

proc jitter::main {directory} {
    dict for {name value} [estimate [read_figures [file join $directory run.log]]] {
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
