# Figures of the model's long record: the swing of the clock frequency on
# the vb triangle from its cycles, and the lowering of the largest spectral
# line against the record with vb held.  The spectrum near the fundamental
# is written as a table of 200 max-hold bins, in dB below the held line.

source [file join [file dirname [file normalize [info script]]] .. model measure.tcl]

namespace eval record {
    variable group_cycles 8
    variable bins 200
    variable band_share 0.08
}

# half the swing of the frequency over groups of whole cycles, share of
# the mean, in %; a group of several cycles averages out the edges' timing
# error on the 2 ns samples (0.7 % from one cycle to the next)
proc record::deviation_pct {edges cycles} {
    if {[llength $edges] < 2 * $cycles + 1} {
        error "[llength $edges] rising edges make fewer than two groups of $cycles cycles"
    }
    set frequencies {}
    for {set i $cycles} {$i < [llength $edges]} {incr i $cycles} {
        set earlier [lindex $edges [expr {$i - $cycles}]]
        lappend frequencies [expr {$cycles / ([lindex $edges $i] - $earlier)}]
    }
    set spanned [expr {[llength $frequencies] * $cycles}]
    set mean [expr {$spanned / ([lindex $edges $spanned] - [lindex $edges 0])}]
    set highest [tcl::mathfunc::max {*}$frequencies]
    set lowest [tcl::mathfunc::min {*}$frequencies]
    return [expr {50.0 * ($highest - $lowest) / $mean}]
}

# largest value and its frequency from low to high
proc record::peak {frequencies levels low high} {
    set best {}
    foreach frequency $frequencies level $levels {
        if {$frequency >= $low && $frequency <= $high && ($best eq {} || $level > [lindex $best 1])} {
            set best [list $frequency $level]
        }
    }
    if {$best eq {}} {
        error "no spectral line from $low to $high Hz"
    }
    return $best
}

# largest level in each of count equal bins from low to high
proc record::max_hold {frequencies levels low high count} {
    set width [expr {($high - $low) / $count}]
    set held [lrepeat $count {}]
    foreach frequency $frequencies level $levels {
        if {$frequency < $low || $frequency >= $high} {
            continue
        }
        set bin [expr {int(($frequency - $low) / $width)}]
        if {[lindex $held $bin] eq {} || $level > [lindex $held $bin]} {
            lset held $bin $level
        }
    }
    if {[lsearch -exact $held {}] >= 0} {
        error "a bin from $low to $high Hz holds no line"
    }
    return $held
}

proc record::main {} {
    variable bins
    variable band_share
    variable group_cycles
    set directory $::env(SIGNOFF_DIR)
    set level [expr {0.5 * $::env(SIGNOFF_VDD)}]

    lassign [measure::read_record [file join $directory record_spread.txt] v(clk_spread)] times values
    set deviation [deviation_pct [measure::rising_edges $times $values $level] $group_cycles]

    lassign [measure::read_columns [file join $directory spectrum.txt] {frequency spread_db held_db}] frequencies spread held
    lassign [peak $frequencies $held 1e6 30e6] fundamental held_peak
    lassign [peak $frequencies $spread 1e6 30e6] spread_fundamental spread_peak
    set low [expr {(1.0 - $band_share) * $fundamental}]
    set high [expr {(1.0 + $band_share) * $fundamental}]
    set held_bins [max_hold $frequencies $held $low $high $bins]
    set spread_bins [max_hold $frequencies $spread $low $high $bins]

    set channel [open [file join $directory model_spectrum.csv] w]
    puts $channel "freq_mhz,held_dbc,spread_dbc"
    set width [expr {($high - $low) / $bins}]
    foreach held_level $held_bins spread_level $spread_bins index [lsearch -all $held_bins *] {
        puts $channel [format "%.4f,%.2f,%.2f" [expr {1e-6 * ($low + ($index + 0.5) * $width)}] \
            [expr {$held_level - $held_peak}] [expr {$spread_level - $held_peak}]]
    }
    close $channel

    puts "held_freq_mhz = [format %.4f [expr {1e-6 * $fundamental}]]"
    puts "deviation_pct = [format %.3f $deviation]"
    puts "peak_reduction_db = [format %.2f [expr {$held_peak - $spread_peak}]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch record::main message]} {
        puts stderr "model_record: $message"
        exit 1
    }
}
