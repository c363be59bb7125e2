source [file join [file dirname [file normalize [info script]]] .. model measure.tcl]

namespace eval plots {
    variable corners {typical slow_cold fast_hot}
    variable colours {typical #1f5fa8 slow_cold #2a8a3e fast_hot #c0392b}
    variable terminal {set terminal pngcairo size 640,400 font "sans,10" noenhanced}
}

proc plots::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# a csv file of the project: one '#' line, the header, then rows of fields
proc plots::read_csv {path columns} {
    set lines [read_lines $path]
    if {![string match #* [lindex $lines 0]]} {
        error "$path does not start with a '#' line"
    }
    if {[string trim [lindex $lines 1]] ne [join $columns ,]} {
        error "$path: header is not [join $columns ,]"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number has [llength $fields] fields, not [llength $columns]"
        }
        lappend rows [list $number $fields]
    }
    return $rows
}

# a results file; rows whose status is not ok are counted and left out
proc plots::read_results {path columns} {
    set rows {}
    set skipped 0
    foreach numbered [read_csv $path $columns] {
        lassign $numbered number fields
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        if {[dict get $row status] ne {ok}} {
            incr skipped
            continue
        }
        foreach column $columns {
            if {$column ni {corner status} && ![string is double -strict [dict get $row $column]]} {
                error "$path line $number: $column is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no row with status ok"
    }
    return [list $rows $skipped]
}

proc plots::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc plots::skipped_text {skipped} {
    if {$skipped == 0} {
        return {}
    }
    return " ($skipped [expr {$skipped == 1 ? {point} : {points}}] without a figure not shown)"
}

# corners in their usual order, then the rest of the key
proc plots::compare_keys {left right} {
    variable corners
    set order [expr {[lsearch $corners [lindex $left 0]] - [lsearch $corners [lindex $right 0]]}]
    if {$order != 0} {
        return $order
    }
    return [expr {[lrange $left 1 end] < [lrange $right 1 end] ? -1 : [lrange $left 1 end] > [lrange $right 1 end] ? 1 : 0}]
}

# one file a curve: rows of a group, sorted by their x column
proc plots::curves {rows work stem group_columns x y} {
    set groups [dict create]
    foreach row $rows {
        set key {}
        foreach column $group_columns {
            lappend key [dict get $row $column]
        }
        dict lappend groups $key [list [dict get $row $x] [dict get $row $y]]
    }
    set result {}
    foreach key [lsort -command compare_keys [dict keys $groups]] {
        set path [file join $work "$stem-[join $key -].dat"]
        write_data $path [lsort -real -index 0 [dict get $groups $key]]
        lappend result $key $path
    }
    return $result
}

proc plots::gnuplot {work name script} {
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path
}

proc plots::corner_colour {corner} {
    variable colours
    if {[dict exists $colours $corner]} {
        return [dict get $colours $corner]
    }
    return #555555
}

proc plots::frequency_vtune {results work out} {
    variable terminal
    lassign [read_results [file join $results frequency_vtune.csv] {corner vtune_v freq_mhz status}] rows skipped
    set plots {}
    foreach {key path} [curves $rows $work vtune corner vtune_v freq_mhz] {
        lappend plots "'$path' using 1:2 with linespoints pt 7 ps 0.6 lw 2 lc rgb '[corner_colour $key]' title '$key'"
    }
    gnuplot $work frequency_vtune "$terminal
set output '[file join $out frequency_vtune.png]'
set title 'Frequency against vtune[skipped_text $skipped]'
set xlabel 'vtune (V)'
set ylabel 'frequency (MHz)'
set grid
set key top right
set arrow from graph 0, first 7 to graph 1, first 7 nohead dt 2 lc rgb '#888888'
set arrow from graph 0, first 9 to graph 1, first 9 nohead dt 2 lc rgb '#888888'
plot [join $plots {, }]"
}

# supply and temperature: one curve for each corner and vtune, the corner
# by colour and vtune by point type
proc plots::frequency_against {results work out stem column label unit} {
    variable terminal
    lassign [read_results [file join $results $stem.csv] [list corner $column vtune_v freq_mhz status]] rows skipped
    set points {0.3 7 0.65 5 1.0 9}
    set plots {}
    set named {}
    set levels {}
    foreach {key path} [curves $rows $work $stem {corner vtune_v} $column freq_mhz] {
        lassign $key corner vtune
        if {$vtune ni $levels} {
            lappend levels $vtune
        }
        set point 13
        foreach {level type} $points {
            if {abs($vtune - $level) < 1e-6} {
                set point $type
            }
        }
        set title notitle
        if {$corner ni $named} {
            lappend named $corner
            set title "title '$corner'"
        }
        lappend plots "'$path' using 1:2 with linespoints pt $point ps 0.7 lw 1.5 lc rgb '[corner_colour $corner]' $title"
    }
    set heading "Frequency against $label"
    if {[llength $levels] == 1} {
        append heading ", vtune [lindex $levels 0] V"
    } else {
        foreach {level type} $points {
            lappend plots "NaN with points pt $type ps 0.7 lc rgb '#333333' title 'vtune $level V'"
        }
    }
    gnuplot $work $stem "$terminal
set output '[file join $out $stem.png]'
set title '$heading[skipped_text $skipped]'
set xlabel '$label ($unit)'
set ylabel 'frequency (MHz)'
set grid
set key outside right top
plot [join $plots {, }]"
}

proc plots::startup {run work out} {
    variable terminal
    set names {time v(clk) v(en_src) v(vdd) v(xh.xdut.ringp) v(xh.xdut.ringn)}
    set rows {}
    foreach row [measure::read_rows [file join $run startup_enable_0.3] $names] {
        lassign $row time clk en vdd ringp ringn
        lappend rows [list [expr {$time * 1e6}] $clk $en $ringp $ringn]
    }
    set data [write_data [file join $work startup.dat] $rows]
    gnuplot $work startup "$terminal
set output '[file join $out startup.png]'
set multiplot layout 2,1 title 'Start-up at typical, vtune 0.3 V'
set lmargin at screen 0.1
set rmargin at screen 0.82
set grid
set xrange \[0:6\]
set ylabel 'V'
set key outside right top
set format x ''
set tmargin 2
set bmargin 0.5
plot '$data' using 1:3 with lines lw 1.5 lc rgb '#888888' title 'en', '$data' using 1:2 with lines lw 1.5 lc rgb '#1f5fa8' title 'clk'
set format x '%g'
set xlabel 'time (us)'
set tmargin 0.5
set bmargin 3
plot '$data' using 1:4 with lines lw 1 lc rgb '#c0392b' title 'ringp', '$data' using 1:5 with lines lw 1 lc rgb '#2a8a3e' title 'ringn'
unset multiplot"
}

proc plots::loop_gain {runs work out} {
    variable corners
    variable terminal
    set magnitude {}
    set phase {}
    foreach corner $corners {
        set data [write_data [file join $work loop-$corner.dat] \
            [measure::read_rows [file join $runs $corner spec loop $corner loop_gain] {frequency tdb tdeg}]]
        set colour [corner_colour $corner]
        lappend magnitude "'$data' using 1:2 with lines lw 2 lc rgb '$colour' title '$corner'"
        lappend phase "'$data' using 1:3 with lines lw 2 lc rgb '$colour' title '$corner'"
    }
    gnuplot $work loop_gain "$terminal
set output '[file join $out loop_gain.png]'
set multiplot layout 2,1 title 'Replica-loop gain, double injection at nbias'
set lmargin at screen 0.12
set rmargin at screen 0.82
set logscale x
set format x ''
set grid
set key outside right top
set ylabel 'magnitude (dB)'
set tmargin 2
set bmargin 0.5
set arrow from graph 0, first 0 to graph 1, first 0 nohead dt 2 lc rgb '#888888'
plot [join $magnitude {, }]
unset arrow
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
unset key
set ylabel 'phase (deg)'
set tmargin 0.5
set bmargin 3
set arrow from graph 0, first -180 to graph 1, first -180 nohead dt 2 lc rgb '#888888'
plot [join $phase {, }]
unset multiplot"
}

proc plots::duty_histogram {results work out} {
    variable terminal
    lassign [read_results [file join $results duty_spread.csv] {sample clk_duty_pct ring_duty_pct skew_pct status}] rows skipped
    set values {}
    foreach row $rows {
        lappend values [list [dict get $row clk_duty_pct]]
    }
    set data [write_data [file join $work duty.dat] $values]
    gnuplot $work duty_histogram "$terminal
set output '[file join $out duty_histogram.png]'
set title 'clk duty over [llength $rows] mismatch samples at typical[skipped_text $skipped]'
set xlabel 'clk duty (%)'
set ylabel 'samples'
set grid ytics
set xrange \[44:56\]
set yrange \[0:*\]
set style fill solid 0.6 border lc rgb '#1f5fa8'
set boxwidth 0.25
bin(x) = 0.25*floor(x/0.25) + 0.125
set arrow from 45, graph 0 to 45, graph 1 nohead dt 2 lc rgb '#c0392b'
set arrow from 55, graph 0 to 55, graph 1 nohead dt 2 lc rgb '#c0392b'
plot '$data' using (bin(\$1)):(1) smooth frequency with boxes lc rgb '#1f5fa8' notitle"
}

# a table of numbers only
proc plots::read_table {path columns} {
    set rows {}
    foreach numbered [read_csv $path $columns] {
        lassign $numbered number fields
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

proc plots::model_spectrum {results work out} {
    variable terminal
    set rows [read_table [file join $results model_spectrum.csv] {freq_mhz held_dbc spread_dbc}]
    set data [write_data [file join $work model_spectrum.dat] $rows]
    gnuplot $work model_spectrum "$terminal
set output '[file join $out model_spectrum.png]'
set title 'clk spectrum of the model, vb held and on a 31.25 kHz triangle (max-hold bins)'
set xlabel 'frequency (MHz)'
set ylabel 'level below the held line (dB)'
set grid
set yrange \[-60:5\]
set key top left
plot '$data' using 1:2 with steps lw 1.5 lc rgb '#1f5fa8' title 'vb held', \\
     '$data' using 1:3 with steps lw 1.5 lc rgb '#c0392b' title 'vb on the triangle'"
}

proc plots::main {arguments} {
    if {[llength $arguments] > 4} {
        error "usage: plots.tcl ?RESULTS? ?STARTUP_RUN? ?LOOP_RUNS? ?OUT?"
    }
    lassign $arguments results startup loop out
    foreach {name value} {results doc/results startup build/plots/startup/spec/startup/typical loop build/plots/loop out doc/plots} {
        if {[set $name] eq {}} {
            set $name $value
        }
    }

    if {[auto_execok gnuplot] eq {}} {
        puts "gnuplot is missing: installing gnuplot-nox"
        exec apt-get install -y gnuplot-nox >@ stdout 2>@ stderr
    }

    # every input is read before any picture is replaced
    set work [file join build plots data]
    file mkdir $work $out
    set staged [file join $work png]
    file delete -force $staged
    file mkdir $staged
    frequency_vtune $results $work $staged
    frequency_against $results $work $staged frequency_supply vdd_v supply V
    frequency_against $results $work $staged frequency_temperature temp_c temperature C
    startup $startup $work $staged
    loop_gain $loop $work $staged
    duty_histogram $results $work $staged
    model_spectrum $results $work $staged
    foreach path [glob -directory $staged *.png] {
        file copy -force $path $out
        puts "generated [file join $out [file tail $path]]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
