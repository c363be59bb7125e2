# Trim search of the power bench: vtune is moved until the clock runs at
# 8.0 MHz within 1 %, then the supply power is taken over whole cycles there.

namespace eval power {
    variable target_mhz 8.0
    variable tolerance 0.01
    variable most_runs 8
    variable vtune_lowest 0.3
    variable vtune_highest 1.0
}

# figures printed by the deck as "name = number"
proc power::parse_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $names} {
                if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                    error "figure $name is '$value', not a number"
                }
                dict set figures $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the deck printed no $name"
        }
    }
    return $figures
}

# secant search on frequency against vtune; measure is a command prefix that
# takes vtune and returns a dict with freq_mhz
proc power::search {measure} {
    variable target_mhz
    variable tolerance
    variable most_runs
    variable vtune_lowest
    variable vtune_highest

    set points {}
    set vtune 0.65
    for {set run 1} {$run <= $most_runs} {incr run} {
        set figures [{*}$measure $vtune]
        set freq [dict get $figures freq_mhz]
        if {abs($freq - $target_mhz) <= $tolerance * $target_mhz} {
            return [dict merge $figures [dict create vtune_v $vtune runs $run]]
        }
        lappend points [list $vtune $freq]
        if {[llength $points] == 1} {
            # first step: the typical tuning gain is about -6 MHz/V
            set next [expr {$vtune + ($freq - $target_mhz) / 6.0}]
        } else {
            lassign [lindex $points end-1] vtune_a freq_a
            lassign [lindex $points end] vtune_b freq_b
            if {$freq_b == $freq_a} {
                error "frequency does not move with vtune near $vtune_b V"
            }
            set next [expr {$vtune_b + ($target_mhz - $freq_b) * ($vtune_b - $vtune_a) / ($freq_b - $freq_a)}]
        }
        set vtune [expr {min($vtune_highest, max($vtune_lowest, $next))}]
    }
    error "no vtune within $most_runs runs gave $target_mhz MHz within [expr {100 * $tolerance}] %"
}

proc power::total_uw {figures} {
    return [expr {[dict get $figures supply_ua] * [dict get $figures vdd_v]}]
}

proc power::run_deck {template directory vtune} {
    variable run_count
    incr run_count
    set text $template
    if {![regsub -line {^\.param vtune_set=.*$} $text ".param vtune_set=$vtune" text]} {
        error "the deck has no vtune_set parameter"
    }
    set lines [split $text \n]
    set includes [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    set deck [join [linsert $lines 1 {*}$includes] \n]
    set path [file join $directory power_run$run_count.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $directory power_run$run_count.log]
    if {[catch {exec -ignorestderr ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on $path: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:).*$} $output line]} {
        error "ngspice reported '$line' in $log"
    }
    return [parse_figures $output {freq_mhz supply_ua vdd_v}]
}

proc power::main {} {
    variable run_count 0
    set channel [open benches/power.sp r]
    set template [read $channel]
    close $channel
    set directory $::env(SIGNOFF_DIR)
    set figures [search [list power::run_deck $template $directory]]
    puts "vtune_v = [format %.4f [dict get $figures vtune_v]]"
    puts "freq_mhz = [format %.4f [dict get $figures freq_mhz]]"
    puts "search_runs = [dict get $figures runs]"
    puts "total_uw = [format %.3f [total_uw $figures]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch power::main message]} {
        puts stderr "power: $message"
        exit 1
    }
}
