# Period law of the oscillator, fitted by least squares:
#
#   T(v) = t0 + t1 v + t2 / (1 + exp(-(v - vc) / w))
#   v    = vtune - kb (vb - vb0)
#   T    = T(v) (1 + kd (vdd - vdd0))
#
# t0 and t1 are the fixed capacitance and the loads' slow change with
# vtune, the logistic term is the varactors' step from depletion to
# inversion, kb moves that step with the well bias and kd is the supply
# pushing.  t0, t1 and t2 are linear and solved exactly for every (vc, w) of
# a grid, and the (vc, w) with the least squared error is kept.

namespace eval fit {
    variable centre_grid {0.20 1.10 0.005}
    variable width_grid {0.010 0.200 0.0025}
}

proc fit::logistic {x} {
    if {$x < -700} {
        return 0.0
    }
    return [expr {1.0 / (1.0 + exp(-$x))}]
}

# solution of the square system a x = b, by elimination with pivoting
proc fit::solve {a b} {
    set n [llength $b]
    for {set row 0} {$row < $n} {incr row} {
        lset a $row [lmap value [concat [lindex $a $row] [lindex $b $row]] {expr {double($value)}}]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $column]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $a $pivot]
        lset a $pivot [lindex $a $column]
        lset a $column $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $a $row $column] / [lindex $a $column $column]}]
            for {set k $column} {$k <= $n} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $column $k]}]
            }
        }
    }
    set x {}
    for {set row 0} {$row < $n} {incr row} {
        lappend x [expr {[lindex $a $row $n] / [lindex $a $row $row]}]
    }
    return $x
}

# least-squares coefficients of y on the columns of rows (one list a point)
proc fit::least_squares {rows ys} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n} {
        error "[llength $rows] points for $n coefficients"
    }
    set normal {}
    set right {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows y $ys {
            set sum [expr {$sum + [lindex $row $i] * $y}]
        }
        lappend right $sum
    }
    return [solve $normal $right]
}

proc fit::step_period {law v} {
    dict with law {
        return [expr {$t0 + $t1 * $v + $t2 * [logistic [expr {($v - $vc) / $w}]]}]
    }
}

# dT/dv of the step law
proc fit::step_slope {law v} {
    dict with law {
        set s [logistic [expr {($v - $vc) / $w}]]
        return [expr {$t1 + $t2 * $s * (1.0 - $s) / $w}]
    }
}

# points are {vtune period} pairs at vb0 and vdd0
proc fit::step_law {points} {
    variable centre_grid
    variable width_grid
    if {[llength $points] < 5} {
        error "[llength $points] points cannot fix five parameters"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "point '$point' is not a vtune and a period"
        }
    }
    set periods [lmap point $points {lindex $point 1}]
    lassign $centre_grid centre_low centre_high centre_step
    lassign $width_grid width_low width_high width_step
    set best {}
    for {set i 0} {$centre_low + $i * $centre_step <= $centre_high + 1e-9} {incr i} {
        set vc [expr {$centre_low + $i * $centre_step}]
        for {set j 0} {$width_low + $j * $width_step <= $width_high + 1e-9} {incr j} {
            set w [expr {$width_low + $j * $width_step}]
            set rows [lmap point $points {
                set v [lindex $point 0]
                list 1.0 $v [logistic [expr {($v - $vc) / $w}]]
            }]
            if {[catch {least_squares $rows $periods} coefficients]} {
                continue
            }
            lassign $coefficients t0 t1 t2
            set error 0.0
            foreach row $rows period $periods {
                set model [expr {$t0 + $t1 * [lindex $row 1] + $t2 * [lindex $row 2]}]
                set error [expr {$error + ($model - $period) ** 2}]
            }
            if {$best eq {} || $error < [dict get $best squared_error]} {
                set best [dict create t0 $t0 t1 $t1 t2 $t2 vc $vc w $w squared_error $error]
            }
        }
    }
    if {$best eq {}} {
        error "no grid point gave a solvable fit"
    }
    return $best
}

# kb from periods at vtune v and other vb, against the period at (v, vb0):
# T(v - kb dvb) = T(v) - kb dvb T'(v) to first order
proc fit::well_shift {law v nominal_period vb0 points} {
    set slope [step_slope $law $v]
    set sum_xy 0.0
    set sum_xx 0.0
    foreach point $points {
        lassign $point vb period
        set x [expr {-($vb - $vb0) * $slope}]
        set sum_xy [expr {$sum_xy + $x * ($period - $nominal_period)}]
        set sum_xx [expr {$sum_xx + $x * $x}]
    }
    if {$sum_xx == 0.0} {
        error "the vb points cannot fix kb"
    }
    return [expr {$sum_xy / $sum_xx}]
}

# kd from settled periods at two or more supplies: the least-squares line
# T = a + b (vdd - vdd0), so kd = b / a; its intercept is free, since the
# supply points are runs of their own and not the staircase's nominal step
proc fit::supply_coefficient {vdd0 points} {
    set supplies {}
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]] || [lindex $point 1] <= 0.0} {
            error "supply point '$point' is not a supply and a period"
        }
        if {[lsearch -real $supplies [lindex $point 0]] < 0} {
            lappend supplies [lindex $point 0]
        }
    }
    if {[llength $supplies] < 2} {
        error "the supply points cannot fix kd"
    }
    set rows [lmap point $points {list 1.0 [expr {[lindex $point 0] - $vdd0}]}]
    lassign [least_squares $rows [lmap point $points {lindex $point 1}]] a b
    if {$a <= 0.0} {
        error "the supply points give a period of $a s at $vdd0 V"
    }
    return [expr {$b / $a}]
}

# frequency of the whole law
proc fit::frequency {law vtune vb vdd} {
    dict with law {
        set v [expr {$vtune - $kb * ($vb - $vb0)}]
    }
    set period [expr {[step_period $law $v] * (1.0 + [dict get $law kd] * ($vdd - [dict get $law vdd0]))}]
    if {$period <= 0.0} {
        error "the law gives a period of $period s at vtune $vtune V"
    }
    return [expr {1.0 / $period}]
}

# largest over smallest |df/dvtune| on a grid from low to high, at vb0 and vdd0
proc fit::kvco_ratio {law low high step} {
    set largest 0.0
    set smallest 1e99
    for {set i 0} {$low + $i * $step <= $high + 1e-9} {incr i} {
        set v [expr {$low + $i * $step}]
        set period [step_period $law $v]
        set gain [expr {abs([step_slope $law $v]) / ($period * $period)}]
        set largest [expr {max($largest, $gain)}]
        set smallest [expr {min($smallest, $gain)}]
    }
    if {$smallest <= 0.0} {
        error "the tuning gain reaches zero between $low and $high V"
    }
    return [expr {$largest / $smallest}]
}
