# Power-down bounds, read from the startup bench's log at each corner: the
# supply current with en low, and clk with en high and no reference current.
# The current bound sits above the switched branches' subthreshold leakage at
# fast_hot (0.11 uA in the startup bench) and far below the 13 uA that a
# backwards-conducting OTA output device would draw (the design review, DR6).

namespace eval powerdown {
    variable corners {typical slow_cold fast_hot}
    variable disabled_ua_most 0.5
    variable clk_noref_v_most 0.1
}

proc powerdown::figure {text name} {
    set values [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "expected one '$name = ...' line, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# returns a list of failures, empty when every corner holds
proc powerdown::check {directory} {
    variable corners
    variable disabled_ua_most
    variable clk_noref_v_most
    set failures {}
    foreach corner $corners {
        set path [file join $directory $corner run.log]
        if {![file readable $path]} {
            lappend failures "$corner: no log at $path"
            continue
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {
            set disabled [figure $text disabled_ua]
            set clk [figure $text clk_noref_v]
        } message]} {
            lappend failures "$corner: $message"
            continue
        }
        if {!($disabled >= 0 && $disabled <= $disabled_ua_most)} {
            lappend failures "$corner: disabled supply current $disabled uA, above $disabled_ua_most uA"
        }
        if {!($clk <= $clk_noref_v_most)} {
            lappend failures "$corner: clk at $clk V with no reference, above $clk_noref_v_most V"
        }
        puts "$corner: disabled $disabled uA, clk without reference $clk V"
    }
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set failures [powerdown::check [lindex $::argv 0]]
    foreach failure $failures {
        puts "power-down: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
