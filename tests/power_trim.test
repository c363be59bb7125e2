package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts power_trim.tcl]

# frequency law with a known root: 8 MHz at vtune = 0.3 - 0.2 ln(1/3)
proc law {vtune} {
    dict create freq_mhz [expr {6.0 + 6.0 * exp(-($vtune - 0.3) / 0.2)}] supply_ua 8.0 vdd_v 1.2
}

proc flat {vtune} {
    dict create freq_mhz 20.0 supply_ua 8.0 vdd_v 1.2
}

proc rising {vtune} {
    dict create freq_mhz [expr {4.0 + 8.0 * $vtune}] supply_ua 8.0 vdd_v 1.2
}

test search-finds-root {the search ends within 1 % of 8 MHz} -body {
    set figures [power::search law]
    set root [expr {0.3 - 0.2 * log(1.0 / 3.0)}]
    list [expr {abs([dict get $figures freq_mhz] - 8.0) <= 0.08}] \
        [expr {abs([dict get $figures vtune_v] - $root) < 0.01}]
} -result {1 1}

test search-either-slope {a law of the other sign is still found} -body {
    set figures [power::search rising]
    expr {abs([dict get $figures vtune_v] - 0.5) < 0.01}
} -result 1

test search-out-of-reach {a frequency that never moves fails} -body {
    power::search flat
} -returnCodes error -match glob -result {frequency does not move*}

test total-power {8 uA from 1.2 V is 9.6 uW} -body {
    power::total_uw [dict create supply_ua 8.0 vdd_v 1.2]
} -result 9.6

test total-power-order {current and supply are not swapped for a sum} -body {
    power::total_uw [dict create supply_ua 10.0 vdd_v 1.08]
} -result 10.8

test parse-figures {figures are read among other lines} -body {
    power::parse_figures "tr1 = 3e-6 from=1\nfreq_mhz = 7.96\nnoise\nsupply_ua = 8.03\nvdd_v = 1.2" {freq_mhz supply_ua vdd_v}
} -result {freq_mhz 7.96 supply_ua 8.03 vdd_v 1.2}

test parse-missing {a figure the deck did not print fails} -body {
    power::parse_figures "freq_mhz = 7.96\nvdd_v = 1.2" {freq_mhz supply_ua vdd_v}
} -returnCodes error -result {the deck printed no supply_ua}

test parse-garbled {a figure that is not a number fails} -body {
    power::parse_figures "freq_mhz = 7.9.6\nsupply_ua = 8\nvdd_v = 1.2" {freq_mhz supply_ua vdd_v}
} -returnCodes error -result {figure freq_mhz is '7.9.6', not a number}

test parse-nan {nan is not a figure} -body {
    power::parse_figures "freq_mhz = nan\nsupply_ua = 8\nvdd_v = 1.2" {freq_mhz supply_ua vdd_v}
} -returnCodes error -result {figure freq_mhz is 'nan', not a number}

cleanupTests
