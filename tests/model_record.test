package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model_record.tcl]

# edges of a clock whose frequency moves linearly from 7.8 to 8.2 MHz and back
proc swept_edges {} {
    set steps {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend steps $i
    }
    for {set i 39} {$i >= 0} {incr i -1} {
        lappend steps $i
    }
    set edges {0.0}
    set time 0.0
    foreach step $steps {
        set time [expr {$time + 1.0 / (7.8e6 + 0.01e6 * $step)}]
        lappend edges $time
    }
    return $edges
}

test deviation-known {a swing from 7.8 to 8.2 MHz is about 2.5 % each way} -body {
    format %.2f [record::deviation_pct [swept_edges] 1]
} -result 2.50

test deviation-groups {groups of cycles average out alternating edge errors} -body {
    set edges {}
    for {set i 0} {$i <= 64} {incr i} {
        lappend edges [expr {$i * 125e-9 + ($i % 2) * 0.3e-9}]
    }
    list [format %.2f [record::deviation_pct $edges 1]] [format %.2f [record::deviation_pct $edges 8]]
} -result {0.24 0.00}

test deviation-steady {a steady clock has no deviation} -body {
    format %.6f [record::deviation_pct {0 125e-9 250e-9 375e-9} 1]
} -result 0.000000

test deviation-few {two edges make no cycles to compare} -body {
    record::deviation_pct {0 125e-9} 1
} -returnCodes error -match glob -result {2 rising edges make fewer than two groups*}

test deviation-few-groups {sixteen edges hold only one group of eight cycles} -body {
    record::deviation_pct [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$i * 125e-9}}] 8
} -returnCodes error -match glob -result {16 rising edges make fewer than two groups of 8 cycles}

test peak-either-order {the larger line is found wherever it stands} -body {
    list [record::peak {7e6 8e6 9e6} {-40 -10 -30} 1e6 30e6] \
        [record::peak {7e6 8e6 9e6} {-10 -40 -30} 1e6 30e6] \
        [record::peak {7e6 8e6 9e6} {-40 -30 -10} 1e6 30e6]
} -result {{8e6 -10} {7e6 -10} {9e6 -10}}

test peak-band {a larger line outside the band is not taken} -body {
    record::peak {0.5e6 8e6 40e6} {0 -10 5} 1e6 30e6
} -result {8e6 -10}

test peak-empty {a band with no line fails} -body {
    record::peak {0.5e6 40e6} {0 5} 1e6 30e6
} -returnCodes error -match glob -result {no spectral line*}

test max-hold {each bin keeps its largest level} -body {
    record::max_hold {1.0 1.4 1.6 2.2 2.7 2.9} {-3 -1 -5 -2 -7 -4} 1.0 3.0 2
} -result {-1 -2}

test max-hold-empty {a bin with no line fails} -body {
    record::max_hold {1.0 1.4} {-3 -1} 1.0 3.0 2
} -returnCodes error -match glob -result {a bin from*holds no line}

cleanupTests
