source [file join [file dirname [file normalize [info script]]] run_files.tcl]

namespace eval datasheet_table {
    variable begin {.. datasheet-table begin}
    variable end {.. datasheet-table end}
    variable configs {robustringclock signoff/robustringclock.toml ring_core signoff/ring_core.toml}
}

proc datasheet_table::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# values.csv of one configuration's run
proc datasheet_table::read_values {path} {
    set values {}
    foreach entry [run_files::read_values $path] {
        if {[dict get $entry row] eq {} || [dict get $entry where] eq {} || ![string is double -strict [dict get $entry value]]} {
            error "$path line [dict get $entry line] cannot be read: [join [dict values [dict remove $entry line]] ,]"
        }
        lappend values [dict remove $entry line]
    }
    return $values
}

# [[spec]] rows of a configuration and of the files it includes, in order
proc datasheet_table::read_rows {path} {
    set rows {}
    set current {}
    set section {}
    set included {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne {}} {
                lappend rows $current
            }
            set section $line
            set current [expr {$line eq {[[spec]]} ? [dict create] : {}}]
            continue
        }
        if {$line eq {} || [string match #* $line]} {
            continue
        }
        if {$section eq {} && [regexp {^include\s*=\s*"([^"]+)"$} $line -> name]} {
            lappend included $name
            continue
        }
        if {$section ne {[[spec]]}} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number cannot be read: $line"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$current ne {}} {
        lappend rows $current
    }

    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path: a \[\[spec\]\] row has no $key"
            }
        }
    }
    set before {}
    foreach name $included {
        set before [concat $before [read_rows $name]]
    }
    return [concat $before $rows]
}

# signoff/pending: a key, then its reason
proc datasheet_table::read_pending {path} {
    set pending [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number has a key but no reason"
        }
        dict set pending $key [string trim $reason]
    }
    return $pending
}

# the value nearest its limit: a max limit's worst is the largest, a min
# limit's the smallest, and a two-sided row's the one with the least margin
proc datasheet_table::worst {values lower upper} {
    if {[llength $values] == 0} {
        error "no values to judge"
    }
    set best {}
    set best_margin {}
    foreach value $values {
        set margins {}
        if {$lower ne {}} {
            lappend margins [expr {$value - $lower}]
        }
        if {$upper ne {}} {
            lappend margins [expr {$upper - $value}]
        }
        if {[llength $margins] == 0} {
            error "a row with no limit has no worst value"
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best_margin eq {} || $margin < $best_margin} {
            set best $value
            set best_margin $margin
        }
    }
    return $best
}

proc datasheet_table::number {value} {
    set text [format %#.4g $value]
    if {[string match *e* $text]} {
        return [format %.2e $value]
    }
    return [string trimright $text .]
}

# the row's name and the head of its description
proc datasheet_table::title {row} {
    set name "``[dict get $row name]``"
    if {![dict exists $row about]} {
        return $name
    }
    set about [dict get $row about]
    foreach mark {{ (} {:}} {
        set at [string first $mark $about]
        if {$at > 0} {
            set about [string range $about 0 [expr {$at - 1}]]
        }
    }
    return "$name $about"
}

proc datasheet_table::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : {}}]
    set lower [expr {[dict exists $row min] ? [dict get $row min] : {}}]
    set upper [expr {[dict exists $row max] ? [dict get $row max] : {}}]
    if {$lower ne {} && $upper ne {}} {
        return "$lower to $upper$unit"
    }
    if {$lower ne {}} {
        return "at least $lower$unit"
    }
    if {$upper ne {}} {
        return "at most $upper$unit"
    }
    return reported
}

# cells that a run simulated from an extracted netlist
proc datasheet_table::extracted_cells {folder} {
    set cells {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]] {
        if {[string match *.schematic.spice $path]} {
            continue
        }
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        if {[string match -nocase *extracted* $first]} {
            lappend cells [file rootname [file tail $path]]
        }
    }
    return $cells
}

proc datasheet_table::netlist_text {figure netlist extracted} {
    switch -- $netlist {
        layout {
            return "extracted layout"
        }
        schematic {
            if {[llength $extracted] > 0} {
                return "schematic blocks, [join $extracted {, }] extracted"
            }
            return schematic
        }
        configured {
            if {[string match *.area_um2 $figure]} {
                return "drawn layout"
            }
            return "bench part (schematic)"
        }
    }
    error "unknown netlist '$netlist' for $figure"
}

# the model bench's figures compare the model with the transistors, come
# from the fitted law, or are measured on the transistors
proc datasheet_table::source {figure netlist extracted} {
    variable model_figures
    set bench [lindex [split $figure .] 0]
    if {$netlist eq {}} {
        return [expr {$bench eq {model} ? {model bench} : {none}}]
    }
    set text [netlist_text $figure $netlist $extracted]
    if {$bench ne {model}} {
        return $text
    }
    switch -- $figure {
        model.error_pct {
            return "model against $text"
        }
        model.kvco_ratio {
            return "model, fitted to $text"
        }
    }
    return "$text, model bench"
}

# one table line for each row of a configuration
proc datasheet_table::lines {config rows values pending extracted} {
    set names {}
    foreach row $rows {
        lappend names [dict get $row name]
    }
    foreach value $values {
        if {[dict get $value row] ni $names} {
            error "the run has row [dict get $value row], which the configuration of $config does not list"
        }
    }

    set result {}
    foreach row $rows {
        set name [dict get $row name]
        set figure [dict get $row figure]
        set lower [expr {[dict exists $row min] ? [dict get $row min] : {}}]
        set upper [expr {[dict exists $row max] ? [dict get $row max] : {}}]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq {true}}]
        set mine {}
        set typical {}
        set netlist {}
        foreach value $values {
            if {[dict get $value row] ne $name} {
                continue
            }
            lappend mine $value
            set netlist [dict get $value netlist]
            set where [dict get $value where]
            if {$where eq {typical} || ([string match {typical *} $where] && ![string match {typical sample*} $where])} {
                lappend typical [dict get $value value]
            }
        }
        set numbers {}
        foreach value $mine {
            lappend numbers [dict get $value value]
        }

        set key $config:spec:$name
        set bench [lindex [split $figure .] 0]
        if {[llength $mine] == 0} {
            if {[dict exists $pending $key]} {
                set status "no figure in this run: [dict get $pending $key]"
            } elseif {[dict exists $pending $bench]} {
                set status "no figure in this run: [dict get $pending $bench]"
            } else {
                set status "no figure in this run, and not in signoff/pending"
            }
            lappend result [list [title $row] [limit_text $row] {} {} [source $figure {} {}] $status]
            continue
        }

        if {$lower eq {} && $upper eq {}} {
            set low [tcl::mathfunc::min {*}$numbers]
            set high [tcl::mathfunc::max {*}$numbers]
            set shown [number $low]
            if {$high != $low} {
                set shown "[number $low] to [number $high]"
            }
            lappend result [list [title $row] [limit_text $row] $shown $shown [source $figure $netlist $extracted] reported]
            continue
        }

        if {[llength $typical] > 0} {
            set typical_text [number [worst $typical $lower $upper]]
        } else {
            set typical_text "[number [tcl::mathfunc::min {*}$numbers]] to [number [tcl::mathfunc::max {*}$numbers]]"
        }
        set worst_value [worst $numbers $lower $upper]
        foreach value $mine {
            if {[dict get $value value] == $worst_value} {
                set worst_where [dict get $value where]
                break
            }
        }
        set met [expr {($lower eq {} || $worst_value >= $lower) && ($upper eq {} || $worst_value <= $upper)}]
        set status [expr {$met ? "met" : "missed"}]
        if {!$met && [dict exists $pending $key]} {
            append status ", listed in signoff/pending"
        }
        if {$stretch} {
            append status " (stretch)"
        }
        lappend result [list [title $row] [limit_text $row] $typical_text "[number $worst_value] ($worst_where)" \
            [source $figure $netlist $extracted] $status]
    }
    return $result
}

proc datasheet_table::wrap {text} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc datasheet_table::list_table {title lines} {
    set text [list ".. list-table:: $title" "   :header-rows: 1" {}]
    foreach line [linsert $lines 0 {Row Limit Typical Worst Source Status}] {
        set first 1
        foreach cell $line {
            if {$cell eq {}} {
                set cell none
            }
            lappend text "   [expr {$first ? {*} : { }}] - $cell"
            set first 0
        }
    }
    return [join $text \n]
}

# what the run was: commit of its clone, signoff's version, verdicts
proc datasheet_table::run_text {build names} {
    set verdicts {}
    set version {}
    foreach name $names {
        set report [read_text [file join $build $name report.json]]
        if {![regexp {"verdict":\s*"([A-Z]+)"} $report -> verdict]} {
            error "[file join $build $name report.json] holds no verdict"
        }
        regexp {"version":\s*"([^"]+)"} $report -> version
        lappend verdicts "$name $verdict"
    }
    set text "signoff $version, verdicts [join $verdicts {, }]"
    set clone [file dirname [file dirname [file normalize $build]]]
    if {![catch {exec git -C $clone rev-parse --short HEAD 2>/dev/null} commit]} {
        set text "commit $commit, $text"
    }
    return $text
}

proc datasheet_table::render {build pending_path} {
    variable configs
    set pending [read_pending $pending_path]
    set names [dict keys $configs]
    set text [list [wrap "The tables below are generated by ``make datasheet-table``\
(scripts/datasheet_table.tcl) from the values that one CI run of\
``make test`` wrote ([run_text $build $names]), and from signoff/pending.\
Typical is the worst figure at the typical corner, or the spread of the\
samples for a mismatch row. Worst is the worst figure over every corner,\
sample and operating point, with where it was found."] {}]
    dict for {name config} $configs {
        set rows [read_rows $config]
        set values [read_values [file join $build $name spec values.csv]]
        set extracted [extracted_cells [file join $build $name]]
        lappend text [list_table "Rows of $config" [lines $name $rows $values $pending $extracted]] {}
    }
    return [join [lrange $text 0 end-1] \n]
}

# replace what lies between the two markers
proc datasheet_table::insert {document table} {
    variable begin
    variable end
    set text [read_text $document]
    set first [string first "$begin\n" $text]
    set last [string first "$end\n" $text]
    if {$first < 0 || $last < $first} {
        error "$document has no '$begin' ... '$end' markers"
    }
    set head [string range $text 0 [expr {$first + [string length $begin]}]]
    set tail [string range $text $last end]
    set channel [open $document w]
    puts -nonewline $channel "$head\n$table\n\n$tail"
    close $channel
}

proc datasheet_table::main {arguments} {
    if {[llength $arguments] > 3} {
        error "usage: datasheet_table.tcl ?BUILD? ?DATASHEET? ?PENDING?"
    }
    lassign $arguments build document pending
    if {$build eq {}} {
        set build build/signoff
    }
    if {$document eq {}} {
        set document doc/datasheet.rst
    }
    if {$pending eq {}} {
        set pending signoff/pending
    }
    insert $document [render $build $pending]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet_table::main $::argv} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
