# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring_core.tcl
# Run from the project root. Writes build/gds/ring_core.gds, which is generated.

set root [pwd]
file mkdir $root/build/gds $root/build/mag
cd $root/build/mag
load ring_core -silent
units microns
drc off

proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y {width 0.3} {height 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# vias from metal 'from' up to metal 'to', each cut on its own square
proc stack {x y from to {width 0.4} {height 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        pad via$level $x $y $width $height
    }
}

# diffusion tie: contact inset 0.07, metal1 kept 0.06 beyond the cuts
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.01}] [expr {$y1 + 0.01}] [expr {$x2 - 0.01}] [expr {$y2 - 0.01}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc place {name cell x y {orient 0}} {
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [snap $x] [snap $y]
    } else {
        getcell $cell $orient child 0 0 parent [snap $x] [snap $y]
    }
    identify $name
}

proc port_label {name layer x y} {
    pad $layer $x $y 0.3 0.3
    label $name c $layer
    port make
}

# device cells
set unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.5 l 4 nf 1 topc 1 botc 0]
set finger [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1 l 0.5 nf 1 topc 1 botc 0]
set load [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.15 l 3 nf 1 topc 1 botc 0 polycov 80 viagate 60]
set varactor(long) [magic::gencell_makecell sg13g2::sg13_lv_pmos w 39 l 0.2 nf 2 topc 1 botc 0 conn_gates 1]
set varactor(short) [magic::gencell_makecell sg13g2::sg13_lv_pmos w 32 l 0.5 nf 1 topc 1 botc 0]
set switch [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1]
set decap [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
set kick [magic::gencell_makecell sg13g2::cap_cmim w 2 l 2]
load ring_core

# rows of the ring block
set pair_y 14.2
set pair_tap_y 12.6
set below {cs3 7.2 cs4 7.8 cs2 8.4 cs1 9.0 csr 9.6 outn 10.4 vrep 11.0 outp 11.6}
set above {inp2 15.7 inp4 15.7 inn2 16.7 inn4 16.7 inp3 17.7 inn3 18.7 inp1 19.7 inn1 20.7 repgate 21.3}
set ring_width 0.2

# cell 3's n track shares the vrep level, because its column lies under cell 4
proc drain_track {cell kind} {
    if {$cell == 3 && $kind eq "A"} {
        return vrep
    }
    return [dict get {A outn B outp} $kind]
}
set varactor_y0 24.4

# substrate tie under the loads, tied up to the decap bottom plates
tie psd psc -5.6 0.3 51.4 1.3
foreach x {-4.0 0.0 10.0 20.0 30.0 40.0 50.0} {
    stack $x 1.0 1 5
}

# loads: three rows of 0.15/3 um units at a 4 um pitch, the replica in the middle
# row; each ring load is two strings of two units, whose first drains are the node
set load_rows {
    2.5 1.5 {dummy 1a 1a 1a 1a 2b 2b 2b 2b 3a 3a 3a 3a dummy}
    4.3 3.5 {dummy 2a 2a 2a 2a rep1 rep2 rep3 4b 4b 4b 4b dummy}
    6.1 1.5 {dummy 1b 1b 1b 1b 4a 4a 4a 4a 3b 3b 3b 3b dummy}
}
set side_node {1a r1n 1b r1p 2a r2n 2b r2p 3a r3n 3b r3p 4a outn 4b outp}
array set column {r1n 3.78 r1p 11.78 r2n 13.78 r2p 19.78 outn 27.78 outp 33.78 r3n 35.78 r3p 43.78}
set vrep_column 21.78
set vss_column 25.0
set nbias_column 47.5

foreach {row_y x0 roles} $load_rows {
    set previous ""
    set run 0
    set node_pads {}
    set first_gate ""
    foreach role $roles index [lsearch -all $roles *] {
        set x [expr {$x0 + 4.0 * $index}]
        place load_${row_y}_$index $load $x $row_y
        set drain [expr {$x - 1.72}]
        set source [expr {$x + 1.72}]
        foreach pin_x [list $drain $source] {
            vline metal2 $pin_x [expr {$row_y - 0.8}] [expr {$row_y + 0.045}] 0.2
            vline metal1 $pin_x [expr {$row_y - 0.6}] $row_y 0.2
        }
        set run [expr {$role eq $previous ? $run + 1 : 0}]
        set previous $role
        set to_vss {}
        if {$role eq "dummy"} {
            rect metal2 [expr {$x - 1.82}] [expr {$row_y - 0.245}] [expr {$x - 0.7}] [expr {$row_y + 0.35}]
            rect metal2 [expr {$x + 0.7}] [expr {$row_y - 0.245}] [expr {$x + 1.82}] [expr {$row_y + 0.35}]
            set to_vss [list $drain $source]
        } else {
            if {$first_gate eq ""} {
                set first_gate $x
            }
            set last_gate $x
            if {$run % 2 == 1 || $role in {rep2 rep3}} {
                rect metal2 [expr {$last_source - 0.1}] [expr {$row_y - 0.245}] \
                    [expr {$drain + 0.1}] [expr {$row_y + 0.045}]
            }
            if {[dict exists $side_node $role] && $run % 2 == 0} {
                pad via2 $drain [expr {$row_y - 0.15}] 0.2 0.2
                lappend node_pads $drain
                set node_of_row [dict get $side_node $role]
            }
            if {($run % 2 == 1 && $role ni {rep2}) || $role eq "rep3"} {
                lappend to_vss $source
            }
        }
        foreach pin_x $to_vss {
            pad via2 $pin_x [expr {$row_y - 0.6}] 0.2 0.2
        }
        set last_source $source

        # a side's two node pads are joined where its four units end
        if {[llength $node_pads] == 2 && ($run == 3)} {
            set net $node_of_row
            hline metal3 [expr {[lindex $node_pads 0] - 0.15}] [expr {[lindex $node_pads 1] + 0.15}] [expr {$row_y - 0.15}] 0.2
            pad via3 $column($net) [expr {$row_y - 0.15}] 0.2 0.2
            set column_y($net) [expr {$row_y - 0.15}]
            set node_pads {}
        }
    }

    # vss and nbias of the row
    set left [expr {$x0 - 1.72 - 0.15}]
    set right [expr {$x0 + 4.0 * ([llength $roles] - 1) + 1.72 + 0.15}]
    hline metal3 $left $right [expr {$row_y - 0.6}] 0.2
    pad via3 $vss_column [expr {$row_y - 0.6}] 0.2 0.2
    hline metal2 [expr {$first_gate - 0.7}] [expr {$last_gate + 0.7}] [expr {$row_y + 0.45}]
    pad via2 $nbias_column [expr {$row_y + 0.45}] 0.2 0.2
    pad metal3 $nbias_column [expr {$row_y + 0.45}] 0.5 0.3
    pad via3 $nbias_column [expr {$row_y + 0.45}] 0.2 0.2
}
vline metal4 $nbias_column [expr {2.5 + 0.25}] [expr {6.1 + 0.65}]
port_label nbias metal2 $nbias_column [expr {2.5 + 0.45}]

# vrep leaves the top of the replica chain
pad via2 $vrep_column [expr {4.3 - 0.15}] 0.2 0.2
pad metal3 $vrep_column [expr {4.3 - 0.13}] 0.6 0.3
pad via3 $vrep_column [expr {4.3 - 0.15}] 0.2 0.2

# pairs: A drives outn from inp, B drives outp from inn, D is a dummy
set cells {1 5.1 2 17.3 4 33.7 3 45.9}
set pattern {A B B D A A B}
foreach {cell center} $cells {
    rect nwell [expr {$center - 5.1}] 11.8 [expr {$center + 5.1}] 15.3
    tie nsd nsc [expr {$center - 4.8}] 12.1 [expr {$center + 4.8}] 13.1
    foreach kind $pattern position {0 1 2 3 4 5 6} {
        set x [expr {$center + 1.4 * ($position - 3)}]
        place pair${cell}_$position $finger $x $pair_y
        set drain_net [dict get {A outn B outp D cs} $kind]
        set gate_net [dict get {A inp B inn D cs} $kind]
        if {$kind eq "D"} {
            set drain_level [dict get $below cs$cell]
        } else {
            set drain_level [dict get $below [drain_track $cell $kind]]
        }
        set source_level [dict get $below cs$cell]
        foreach pin_x [list [expr {$x - 0.44}] [expr {$x + 0.44}]] level [list $drain_level $source_level] {
            vline metal2 $pin_x $level [expr {$pair_y - 0.5}] 0.2
            pad via2 $pin_x $level 0.3 [expr {$level eq $source_level ? 0.3 : $ring_width}]
        }
        pad via1 [expr {$x + 0.44}] $pair_tap_y
        if {$kind eq "D"} {
            rect metal2 $x [expr {$pair_y + 0.3}] [expr {$x + 0.54}] [expr {$pair_y + 0.77}]
        } else {
            set level [dict get $above $gate_net$cell]
            vline metal2 $x [expr {$pair_y + 0.6}] $level 0.28
            pad via2 $x $level 0.3 $ring_width
            lappend gate_x($gate_net$cell) $x
        }
        lappend drain_x_of($cell,$kind) [expr {$x - 0.44}]
    }
    set cs_left($cell) [expr {$center - 4.2 + 0.44}]
}

# replica finger, gate held at vss
set replica_x 25.5
rect nwell [expr {$replica_x - 0.9}] 11.8 [expr {$replica_x + 0.9}] 15.3
tie nsd nsc [expr {$replica_x - 0.6}] 12.1 [expr {$replica_x + 0.6}] 13.1
place pair_replica $finger $replica_x $pair_y
foreach pin_x [list [expr {$replica_x - 0.44}] [expr {$replica_x + 0.44}]] level [list [dict get $below vrep] [dict get $below csr]] {
    vline metal2 $pin_x $level [expr {$pair_y - 0.5}] 0.2
    pad via2 $pin_x $level
}
pad via1 [expr {$replica_x + 0.44}] $pair_tap_y
set level [dict get $above repgate]
vline metal2 $replica_x [expr {$pair_y + 0.6}] $level 0.28
pad via2 $replica_x $level
hline metal3 $replica_x $vss_column $level
stack $vss_column 1.0 1 4
vline metal4 $vss_column 1.0 $level
pad via3 $vss_column $level

# vrep from the replica drain to the top of the load chain
set level [dict get $below vrep]
hline metal3 [expr {$vrep_column - 0.15}] [expr {$replica_x - 0.44 + 0.15}] $level
vline metal4 $vrep_column [expr {4.3 - 0.25}] $level
pad via3 $vrep_column $level
port_label vrep metal3 [expr {$replica_x - 2.0}] $level

# drain tracks of each cell under its pair
foreach {cell center} $cells {
    set nodes [dict get {1 {r1n r1p} 2 {r2n r2p} 3 {r3n r3p} 4 {outn outp}} $cell]
    foreach kind {A B} net $nodes {
        set level [dict get $below [drain_track $cell $kind]]
        set xs [concat $drain_x_of($cell,$kind) $column($net)]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        if {$net eq "r1p"} {
            set low -6.65
        }
        hline metal3 $low [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $level $ring_width
        pad via3 $column($net) $level $ring_width $ring_width
    }
}

# gate tracks: each cell's inputs reach back to the previous cell's columns
set ring_inputs {inp2 r1p inn2 r1n inp3 r2p inn3 r2n inp4 r3p inn4 r3n inp1 outn inn1 outp}
foreach {input net} $ring_inputs {
    set level [dict get $above $input]
    set xs [concat $gate_x($input) $column($net)]
    hline metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $level $ring_width
    pad via3 $column($net) $level $ring_width $ring_width
}

# tail tracks run right to the unit array, where they continue on metal4
set array_entry 55.0
foreach {cell center} $cells {
    hline metal3 [expr {$cs_left($cell) - 0.15}] [expr {$array_entry + 0.15}] [dict get $below cs$cell]
}
hline metal3 [expr {$replica_x + 0.44 - 0.15}] [expr {$array_entry + 0.15}] [dict get $below csr]

# varactors: y, cell, net, size, centre, orientation (90 puts the gate on the right)
# the short ones sit two to a row above the long ones, where the well widens
# over the unit array, so they must stay 1.8 um (NW.b1) above its well
set varactors {
    24.4 1 r1n long 24.23 270
    26.2 1 r1p long 24.23 270
    28.0 3 r3p long 23.33 90
    29.8 3 r3n long 23.33 90
    31.4 2 r2p short 10.8 90
    31.4 4 outn short 44.73 270
    32.9 2 r2n short 10.8 90
    32.9 4 outp short 44.73 270
}
set gate_end(long) 19.48
set gate_end(short) 15.98
set bridge_end(long) 19.46
set bridge_end(short) 16.065
set strip_half(long) 0.68
set strip_half(short) 0.54
set landing_half(long) 0.39
set landing_half(short) 0.15
set vtune_left -2.6
set vtune_right 53.9
set vb_column -3.3

# one well on vb, widened on the left and right for the short rows
set vb_ties [list [expr {$varactor_y0 - 1.6}] 34.3]
set well_top [expr {[lindex $vb_ties 1] + 0.8}]
rect nwell -3.9 [expr {$varactor_y0 - 2.4}] 53.0 $well_top
rect nwell -5.9 30.45 61.4 $well_top
tie nsd nsc -3.6 [expr {[lindex $vb_ties 0] - 0.5}] 52.7 [expr {[lindex $vb_ties 0] + 0.5}]
tie nsd nsc -5.6 [expr {[lindex $vb_ties 1] - 0.5}] 61.1 [expr {[lindex $vb_ties 1] + 0.5}]
foreach y $vb_ties {
    stack $vb_column $y 1 4
}

foreach {y cell net size center orient} $varactors {
    place var${cell}_$net $varactor($size) $center $y $orient
    set side [expr {$orient == 90 ? 1.0 : -1.0}]

    # gate landing beyond the poly end, as wide as the pads of a two-finger gate
    set near [expr {$center + $side * $gate_end($size)}]
    set far [expr {$center + $side * ($gate_end($size) + 0.62)}]
    rect metal2 $near [expr {$y - $landing_half($size)}] $far [expr {$y + $landing_half($size)}]
    set landing [expr {$far - $side * 0.15}]
    pad via2 $landing $y
    hline metal3 [expr {min($landing, $column($net)) - 0.15}] [expr {max($landing, $column($net)) + 0.15}] $y $ring_width
    pad via3 $column($net) $y $ring_width $ring_width
    set top_of($net) $y

    # source and drain joined at the other end, then out to a vtune spine
    set outer [expr {$center - $side * $bridge_end($size)}]
    set inner [expr {$outer + $side * 0.3}]
    rect metal2 $outer [expr {$y - $strip_half($size)}] $inner [expr {$y + $strip_half($size)}]
    set bridge [expr {($outer + $inner) / 2.0}]
    pad via2 $bridge $y
    set spine [expr {$side > 0 ? $vtune_left : $vtune_right}]
    hline metal3 [expr {min($bridge, $spine) - 0.15}] [expr {max($bridge, $spine) + 0.15}] $y
    pad via3 $spine $y
}

foreach net [array names column] {
    vline metal4 $column($net) [expr {$column_y($net) - 0.2}] [expr {$top_of($net) + 0.15}] $ring_width
}
port_label outp metal4 $column(outp) 22.2
port_label outn metal4 $column(outn) 22.2

# vtune spines, joined over the top well tie
foreach spine [list $vtune_left $vtune_right] {
    vline metal4 $spine [expr {$varactor_y0 - 0.15}] [expr {[lindex $vb_ties 1] + 0.15}]
    pad via3 $spine [lindex $vb_ties 1]
}
hline metal3 [expr {$vtune_left - 0.15}] [expr {$vtune_right + 0.15}] [lindex $vb_ties 1]
port_label vtune metal4 $vtune_left [expr {$varactor_y0 + 1.0}]
vline metal4 $vb_column [expr {[lindex $vb_ties 0] - 0.2}] [expr {[lindex $vb_ties 1] + 0.2}]
port_label vb metal4 $vb_column [expr {$varactor_y0 + 2.0}]

# decoupling on vb (left) and vtune (right) over the ring, bottom plates on vss
set decap_y [expr {0.7 + 13.6}]
place decap_vb $decap 11.4 $decap_y
place decap_vtune $decap 39.2 $decap_y
foreach island_x [list $vb_column $vtune_right] tab [list {-3.93 -1.0} {51.6 54.6}] {
    set island_y [expr {$varactor_y0 + 0.5}]
    rect metal5 [expr {$island_x - 0.5}] [expr {$island_y - 0.5}] [expr {$island_x + 0.5}] [expr {$island_y + 0.5}]
    pad via4 $island_x $island_y
    pad via5 $island_x $island_y 0.7 0.7
    rect metal6 [lindex $tab 0] [expr {$island_y - 0.9}] [lindex $tab 1] [expr {$island_y + 0.9}]
}

# start-up imbalance on r1p, beside the vb decap
place kick_r1p $kick -4.04 2.3
rect metal5 -7.0 1.8 -6.0 2.8
pad via4 -6.5 2.3
pad via5 -6.5 2.3 0.7 0.7
rect metal6 -7.13 1.45 -4.0 3.15
vline metal4 -6.5 2.15 [expr {[dict get $below outp] + 0.15}]
pad via3 -6.5 [dict get $below outp]

# unit array: two columns of eighteen rows, dummies in the first and last
# the diodes' gate-drain nodes (pbias, pbias_t) have their own buses left of
# each column, apart from the tails' gate lines, which are filtered outside
set array_x {A 59.3 B 65.9}
set bus_offset {pbias_t -3.3 pbias -2.7 cs1 -2.1 pbias_line -1.5 pbias_t_line -0.9 cs2 -0.3 cs3 0.3 cs4 0.9 csr 1.5 vdds 2.1}
set array_y0 2.6
set array_pitch 1.4
rect nwell 56.65 0.3 68.55 28.6
foreach y {1.1 27.8} {
    tie nsd nsc 57.0 [expr {$y - 0.5}] 68.2 [expr {$y + 0.5}]
    foreach {column_name x} $array_x {
        stack [expr {$x + 2.1}] $y 1 3 0.3 0.5
    }
}
foreach {column_name x} $array_x {
    foreach {net offset} $bus_offset {
        vline metal3 [expr {$x + $offset}] 0.8 28.1
    }
}

# point-symmetric pairs of units: tail, first unit's gate, partner's gate
set pairs {
    cs1 pbias pbias_t   cs2 pbias pbias_t
    cs3 pbias pbias_t   cs4 pbias pbias_t
    diode pbias pbias   csr pbias pbias_t
    cs2 pbias_t pbias   cs1 pbias_t pbias
    cs4 pbias_t pbias   cs3 pbias_t pbias
    diode pbias_t pbias_t   diode pbias pbias
    cs1 pbias pbias_t   cs2 pbias pbias_t
    cs3 pbias pbias_t   cs4 pbias pbias_t
}
set slot 0
foreach {tail first second} $pairs {
    set row [expr {1 + $slot / 2}]
    set side [expr {$slot % 2}]
    lappend units [list $row $side $tail $first] [list [expr {17 - $row}] [expr {1 - $side}] $tail $second]
    incr slot
}
foreach side {0 1} {
    lappend units [list 0 $side dummy vdds] [list 17 $side dummy vdds]
}

foreach unit_entry $units {
    lassign $unit_entry row side tail gate
    set x [lindex $array_x [expr {2 * $side + 1}]]
    set y [expr {$array_y0 + $array_pitch * $row}]
    place unit_${row}_$side $unit $x $y
    set stub_y [expr {$y - 0.2}]
    set drain [expr {$tail eq "diode" ? $gate : $tail}]
    if {$tail eq "dummy"} {
        rect metal2 [expr {$x - 2.29}] [expr {$y - 0.5}] [expr {$x + 2.29}] [expr {$y - 0.015}]
        rect metal2 [expr {$x + 1.79}] [expr {$y - 0.5}] [expr {$x + 2.29}] [expr {$y + 0.52}]
    } elseif {$tail eq "diode"} {
        # drain stub left to the diode bus, gate joined to the drain on metal2
        set bus [expr {$x + [dict get $bus_offset $drain]}]
        rect metal2 [expr {$bus - 0.15}] [expr {$y - 0.5}] [expr {$x - 2.29}] [expr {$y - 0.015}]
        rect metal2 [expr {$x - 2.29}] [expr {$y - 0.5}] [expr {$x - 1.75}] [expr {$y + 0.52}]
        pad via2 $bus $stub_y
        rect metal2 [expr {$x + 1.95}] [expr {$y - 0.5}] [expr {$x + 2.29}] [expr {$y - 0.015}]
    } else {
        set gate ${gate}_line
        set bus [expr {$x + [dict get $bus_offset $drain]}]
        rect metal2 [expr {$x - 2.29}] [expr {$y - 0.5}] [expr {$bus + 0.15}] [expr {$y - 0.015}]
        pad via2 $bus $stub_y
        rect metal2 [expr {$x + 1.95}] [expr {$y - 0.5}] [expr {$x + 2.29}] [expr {$y - 0.015}]
        pad via2 [expr {$x + [dict get $bus_offset $gate]}] [expr {$y + 0.375}] 0.3 0.29
    }
    pad via2 [expr {$x + 2.1}] $stub_y
}

# metal4 across the array: tails from the ring, bias lines, vdds to the switch
set switch_x 72.4
set switch_y 13.4
set across [list cs1 [dict get $below cs1] cs2 [dict get $below cs2] cs4 [dict get $below cs4] \
    cs3 [dict get $below cs3] csr [dict get $below csr] pbias_line 10.4 pbias_t_line 11.0 \
    vdds [expr {$switch_y - 1.8}] pbias 12.2 pbias_t 12.8]
foreach {net y} $across {
    set left [expr {[dict get $array_x A] + [dict get $bus_offset $net]}]
    set right [expr {[dict get $array_x B] + [dict get $bus_offset $net]}]
    if {[string match cs* $net]} {
        set left $array_entry
        pad via3 $array_entry $y
    }
    if {$net eq "vdds"} {
        set right [expr {$switch_x + 0.51}]
    }
    hline metal4 [expr {$left - 0.15}] [expr {$right + 0.15}] $y
    foreach {column_name x} $array_x {
        pad via3 [expr {$x + [dict get $bus_offset $net]}] $y
    }
}
foreach net {pbias pbias_t pbias_line pbias_t_line} {
    port_label $net metal3 [expr {[dict get $array_x A] + [dict get $bus_offset $net]}] 14.0
}

# supply switch in its own well on vdd
rect nwell [expr {$switch_x - 1.6}] [expr {$switch_y - 3.0}] [expr {$switch_x + 1.6}] [expr {$switch_y + 1.6}]
tie nsd nsc [expr {$switch_x - 1.0}] [expr {$switch_y - 2.7}] [expr {$switch_x + 1.0}] [expr {$switch_y - 1.7}]
place switch $switch $switch_x $switch_y
foreach offset {-0.51 0.51} {
    set x [expr {$switch_x + $offset}]
    vline metal2 $x [expr {$switch_y - 1.95}] [expr {$switch_y - 0.9}] 0.2
    stack $x [expr {$switch_y - 1.8}] 2 4 0.24 0.7
}
set vdd_y [expr {$switch_y - 3.4}]
vline metal2 $switch_x [expr {$vdd_y - 0.15}] [expr {$switch_y - 0.9}] 0.2
pad via1 $switch_x [expr {$switch_y - 2.2}]
pad via2 $switch_x $vdd_y
hline metal3 [expr {$switch_x - 0.15}] [expr {$switch_x + 1.6}] $vdd_y
port_label vdd metal3 [expr {$switch_x + 1.3}] $vdd_y
pad via2 $switch_x [expr {$switch_y + 1.125}] 0.71 0.29
vline metal3 $switch_x [expr {$switch_y + 0.98}] [expr {$switch_y + 2.2}]
port_label ena_n metal3 $switch_x [expr {$switch_y + 2.0}]

port_label vss metal4 $vss_column 10.0

select top cell
gds write $root/build/gds/ring_core.gds
puts "wrote build/gds/ring_core.gds"
quit -noprompt
