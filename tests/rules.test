package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set rules [file join $root layout rules.py]
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne {} ? $::env(PYTHON_EXE) : "python3"}]
set drawn [file join $root build rules_cases]
file mkdir $drawn

# layer numbers of the kit's layer table
set layers {
    Activ {1 0} pSD {14 0} nSD:block {7 21} NWell {31 0} PWell:block {46 21}
    Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0} Metal5 {67 0} TopMetal2 {134 0}
}

proc read_cases {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set cases {}
    set name {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [string match #* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "case"} {
            lassign $fields - name rule count
            dict set cases $name [dict create rule $rule count $count boxes {}]
        } elseif {$name ne {} && [llength $fields] == 5} {
            dict update cases $name case {
                dict lappend case boxes $fields
            }
        } else {
            error "$path: cannot read '$line'"
        }
    }
    return $cases
}

# GDSII records
proc record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier($value * 2**56)}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

proc write_gds {path cell boxes} {
    global layers
    set dates [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0002 [binary format S 600]]
    append data [record 0102 $dates] [record 0206 [gds_string cases]]
    append data [record 0305 [real8 1e-3][real8 1e-9]]
    append data [record 0502 $dates] [record 0606 [gds_string $cell]]
    foreach box $boxes {
        lassign $box name left bottom right top
        lassign [dict get $layers $name] layer datatype
        set corners {}
        foreach {x y} [list $left $bottom $right $bottom $right $top $left $top $left $bottom] {
            lappend corners [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [record 0800 {}] [record 0D02 [binary format S $layer]] \
            [record 0E02 [binary format S $datatype]] [record 1003 [binary format I* $corners]] \
            [record 1100 {}]
    }
    append data [record 0700 {}] [record 0400 {}]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# exit code and output of the rule script
proc check {gds top} {
    global python rules
    set code 0
    if {[catch {exec $python $rules $gds $top 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "rules.py did not run: $output"
        }
        set code [lindex $status 2]
    }
    return [list $code $output]
}

# rule of every violation line, and the final count
proc tally {output} {
    set found {}
    set total {}
    foreach line [split $output \n] {
        if {[regexp {^violations: (\d+)$} $line -> total]} {
            continue
        }
        if {[regexp {^([A-Za-z0-9.]+): } $line -> rule]} {
            lappend found $rule
        }
    }
    return [list $total $found]
}

set cases [read_cases [file join $root tests cases rules.txt]]

test cases-read {the case table holds every case} -body {
    dict size $cases
} -result 24

dict for {name case} $cases {
    dict with case {
        if {$rule eq "none"} {
            set expected [list 0 [list 0 {}]]
        } else {
            set expected [list 1 [list $count [lrepeat $count $rule]]]
        }
    }
    test case-$name "drawn case $name" -body {
        set gds [write_gds [file join $drawn $name.gds] ring_core [dict get $case boxes]]
        lassign [check $gds ring_core] code output
        list $code [tally $output]
    } -result $expected
}

test places {a violation gives its place and gap} -body {
    set far [write_gds [file join $drawn far.gds] ring_core [dict get $cases tie_at_20.1 boxes]]
    set close [write_gds [file join $drawn close.gds] ring_core [dict get $cases metal1_wide_at_0.21 boxes]]
    list [string match "*LU.b: * at (22.000, 0.000) to (22.100, 2.000) um*" [lindex [check $far ring_core] 1]] \
        [string match "*M1.e: Metal1 * at 0.210 um, under 0.22 um, at (0.310, 0.000) to (0.520, 1.100) um*" \
            [lindex [check $close ring_core] 1]]
} -result {1 1}

test missing-file {a missing GDS fails} -body {
    file delete [file join $drawn missing.gds]
    lassign [check [file join $drawn missing.gds] ring_core] code output
    list $code [string match "*cannot read*" $output]
} -result {2 1}

test empty-file {an empty GDS fails} -body {
    set path [file join $drawn empty.gds]
    close [open $path w]
    lassign [check $path ring_core] code output
    list $code [string match "*is empty*" $output]
} -result {2 1}

test not-gds {a file that is not GDS fails} -body {
    set path [file join $drawn text.gds]
    set channel [open $path w]
    puts $channel "magic\ntech sg13g2\n<< end >>"
    close $channel
    lassign [check $path ring_core] code output
    list $code [string match "*is not a GDS file*" $output]
} -result {2 1}

test truncated-gds {a GDS cut short fails} -body {
    set whole [write_gds [file join $drawn whole.gds] ring_core {{Metal1 0 0 1 1}}]
    set channel [open $whole rb]
    set data [read $channel]
    close $channel
    set path [file join $drawn truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-20]
    close $channel
    lindex [check $path ring_core] 0
} -result 2

test missing-top {a GDS without the top cell fails} -body {
    set path [write_gds [file join $drawn other.gds] delay_cell {{Metal1 0 0 1 1}}]
    lassign [check $path ring_core] code output
    list $code [string match "*has no cell ring_core*" $output]
} -result {2 1}

test empty-top {a top cell with no shapes fails} -body {
    set path [write_gds [file join $drawn bare.gds] ring_core {}]
    lassign [check $path ring_core] code output
    list $code [string match "*holds no shapes*" $output]
} -result {2 1}

cleanupTests
