# junction arrays: N1 Q1 units and 8 N1 Q2 units per core
set N1 32
# leak dummies per core: npn13G2 with leak_nx emitters, collector on that core's Q1 node,
# base and emitter on VSS; a band below and a band above the array, leak_per_row to a row
set leak_dummies 36
set leak_nx 10
set leak_per_row 6
# rings of all-VSS npn13G2 around the matched array
set edge_rings 1

# sizes still being fitted come from the schematic netlist: LVS merges series resistors and
# allows 1 %, so a stale R0A or ROUT_TAIL would still match. The values of key on X$name, or
# on each X$name[k] of a chain
proc netlist_values {name key} {
    set file [open build/netlist/dbg_core.spice]
    set text [read $file]
    close $file
    set found [regexp -all -inline -line "^X${name}(?:\\\[\[0-9\]+\\\])? \[^\n\]* $key=(\[0-9.\]+)" $text]
    if {![llength $found]} {
        error "dbg_core.tcl: no $key for X$name in build/netlist/dbg_core.spice"
    }
    return [lmap {line value} $found {set value}]
}

proc netlist_length {name} {
    return [tcl::mathop::+ {*}[netlist_values $name l]]
}

# rppd ladders as name, top net, bottom net and units of unit_length
set unit_length 200
set ladders {
    R1A1 A1 VSS 7
    R1A2 A2 VSS 7
    R1B1 B1 VSS 7
    R1B2 B2 VSS 7
    ROUT VREF rout_tail 5
}
# R0A and R0B as name, top net, bottom net and length, each drawn as two half segments in
# series, stacked in one column of the row
set splits [list R0A A2 qa2 [netlist_length R0A] R0B B2 qb2 [netlist_length R0B]]
set tail_length [netlist_length ROUT_TAIL]
# the row between its end dummies, left to right; each pair (R1A1 and R1A2, R1B1 and R1B2)
# stands point-symmetric with its halves swapped, so the two share first and second moments
# (108 pitch² for the R1 units, 108.8 for ROUT), and R0A and R0B flank the middle unit
set ladder_row {
    R1A1 ROUT R1A2 R1B1 R1B1 R1A1 R1B2 R1B2 R1B2 R1B1 R1A2 R1A2 R1B2 ROUT R1A2 R1A1 R0A
    ROUT
    R0B R1A2 R1A1 ROUT R1B1 R1A1 R1A1 R1B2 R1B1 R1B1 R1B1 R1A2 R1B2 R1B2 R1A1 ROUT R1A2
}
# the second of each pair links its units right to left, so its links mirror the first's
set reversed_ladders {R1A2 R1B2}

# pmos mirror units (10 um fingers) with their cascodes, as name, gate, output, units and
# cascode units; a unit count of 0 leaves a dummy under each cascode unit
set unit_width 10
set mirror_length 7
set cascode_length 4
set mirrors {
    A1 GA A1 4 4
    A2 GA A2 4 4
    B1 GB B1 4 4
    B2 GB B2 4 4
    I1 GA B1 0 12
    I2 GA qb2 0 12
    O GA VREF 8 8
    S GB nin2 5 5
}
# the mirror row between its end dummies: the matched units in the middle, each pair (A1 and
# A2, B1 and B2) point-symmetric with its halves swapped so that the two share first and
# second moments (59 pitch² for A, 59.25 for O, 83.5 for B, 83.2 for S), and the injection
# cascodes on both sides
set mirror_row {
    I1 I2 I2 I1 I2 I1 I1 I2 I1 I2 I2 I1
    O B1 S A1 B2 A2 S B2 O A2 B1 A1 O O S O O A2 B2 A1 O B1 S A1 B1 A2 S B2 O
    I2 I1 I1 I2 I1 I2 I2 I1 I2 I1 I1 I2
}
# the injection copies' short fingers, a group of their own right of the mirror row, as name,
# gate and joint, in A B B A B A A B order
set injection_length 2.33
set injections {
    I1 GA dpi1
    I2 GA dpi2
}
set injection_row {I1 I2 I2 I1 I2 I1 I1 I2}
# VREF's pmos leak dummy, its fingers over the middle of the injection group
set vref_leak_fingers [lindex [netlist_values MLO ng] 0]
set vref_leak_width [expr {double([lindex [netlist_values MLO w] 0]) / $vref_leak_fingers}]
set vref_leak_length [lindex [netlist_values MLO l] 0]

# nmos sink: MN1 (1) and MN2 (2) units, MNCI over two MN1 units and MNC over two MN2 units,
# as name, drain, gate, source and the cascode's {drain gate source} ({} for none)
set sink_width 8
set sink_length 40
set sink_cascode_width 10
set sink_cascode_length 10
set sinks {
    1 nin nin VSS {}
    1c nin nin VSS {nin2 nin2 nin}
    2 ns nin VSS {}
    2c ns nin VSS {VREF nin2 ns}
}
# MN1 and MN2 in A B B A B A A B order
set sink_row {1 2 2c 1c 2c 1c 1 2}

# the kit's PCell for the leak dummies; sg13g2_pr.gds has npn13G2 with one emitter only
set leak_gds build/layout/npn13G2_nx$leak_nx.gds
file mkdir build/layout
exec env KLAYOUT_PATH=$env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/npn_pcell.py \
    -rd nx=$leak_nx -rd output=$leak_gds
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $leak_gds
load dbg_core
drc off

# drawing helpers, in um on the 5 nm grid
proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# via arrays from metal `from` up to metal `to`, over a box of half sizes hx and hy
proc stack {x y hx hy from to} {
    for {set k $from} {$k < $to} {incr k} {
        rect via$k [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

proc place {def x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
}

proc device {kind args} {
    set before [cellname list allcells]
    box 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$args
    select cell scratch
    delete
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} { return $cell }
    }
}

proc label_at {net layer x y} {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.3um 0 0 0 c $layer
}

proc count_of {name sequence} {
    return [llength [lsearch -all -exact $sequence $name]]
}

# spread units of several kinds evenly along one sequence
proc spread {counts} {
    set keyed {}
    foreach {name count} $counts {
        for {set j 0} {$j < $count} {incr j} {
            lappend keyed [list [expr {($j + 0.5) / $count}] $name]
        }
    }
    return [lmap item [lsort -real -index 0 $keyed] {lindex $item 1}]
}

# contacts on a cell's own pSD ring, which the kit leaves bare, make the ring a substrate tie;
# right is the ring's right contact edge from the cell's origin
proc ring_tie {x y right} {
    foreach {a b c d} [list -3.05 -3.03 $right -2.73  -3.05 3.18 $right 3.48 \
                           -3.05 -3.03 -2.75 3.48  [expr {$right - 0.3}] -3.03 $right 3.48] {
        rect psc [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
    }
}

# npn13G2 cell: collector bar above the emitter, base bar below, emitter on metal2 down to the
# VSS bus, where a via1 also takes the tie mesh
proc junction {x y base emitter} {
    global bus_offset
    rect m1 [expr {$x - 0.925}] [expr {$y - 1.25}] [expr {$x - 0.6}] [expr {$y + 1.26}]
    rect m1 [expr {$x - 2.3}] [expr {$y + 0.89}] [expr {$x - 0.9}] [expr {$y + 1.39}]
    square via1 [expr {$x - 2.0}] [expr {$y + 1.14}]
    vline m2 [expr {$x - 2.0}] [expr {$y + 1.14}] [expr {$y + $bus_offset($base)}]
    square via2 [expr {$x - 2.0}] [expr {$y + $bus_offset($base)}]
    vline m2 $x [expr {$y - 0.2}] [expr {$y + $bus_offset($emitter)}]
    square via2 $x [expr {$y + $bus_offset($emitter)}]
    square via1 $x [expr {$y + $bus_offset($emitter)}]
    ring_tie $x $y 3.05
}

# leak dummy (PCell, emitters 1.85 um apart): collector stub left of the collector bar as in
# junction, base bar joined to the first emitter on metal1, the emitters' metal2 strip on the
# row's VSS bus through the cell's middle
proc leak {x y collector} {
    global leak_offset leak_nx
    rect m1 [expr {$x - 2.3}] [expr {$y + 0.89}] [expr {$x - 0.9}] [expr {$y + 1.39}]
    square via1 [expr {$x - 2.0}] [expr {$y + 1.14}]
    vline m2 [expr {$x - 2.0}] [expr {$y + 1.14}] [expr {$y + $leak_offset($collector)}]
    square via2 [expr {$x - 2.0}] [expr {$y + $leak_offset($collector)}]
    rect m1 [expr {$x - 0.3}] [expr {$y - 1.1}] [expr {$x + 0.3}] [expr {$y - 0.7}]
    for {set k 0} {$k < $leak_nx} {incr k 3} { square via2 [expr {$x + $k * 1.85}] $y }
    ring_tie $x $y [expr {($leak_nx - 1) * 1.85 + 3.05}]
}

# junction array, point-symmetric about its centre, with rings of all-VSS dummies
set kinds [list Q1A [expr {$N1 / 2}] Q2A [expr {4 * $N1}] Q1B [expr {$N1 / 2}] Q2B [expr {4 * $N1}]]
set active [expr {18 * $N1}]
set inner_x [expr {int(ceil(sqrt($active)))}]
set inner_y [expr {int(ceil(double($active) / $inner_x))}]
if {($inner_x * $inner_y) % 2} { incr inner_y }
set fill [expr {($inner_x * $inner_y - $active) / 2}]
set half [spread [concat $kinds [list D $fill]]]
set cells [concat $half [lreverse $half]]
set array_x [expr {$inner_x + 2 * $edge_rings}]
set array_y [expr {$inner_y + 2 * $edge_rings}]
array set nets_of {Q1A {A1 VSS} Q2A {qa2 VSS} Q1B {B1 VSS} Q2B {qb2 VSS} D {VSS VSS}}
array set bus_offset {VSS -2.9 A1 -1.7 qa2 -0.5 B1 0.7 qb2 1.9}

# leak bands below and above the array, the upper one the lower turned about the centre;
# LD (all VSS) fills a short last row. Both counts must be even
set leak_rows [expr {int(ceil(double($leak_dummies) / $leak_per_row))}]
set leak_half [spread [list LA [expr {$leak_dummies / 2}] LB [expr {$leak_dummies / 2}] \
                           LD [expr {$leak_rows * $leak_per_row - $leak_dummies}]]]
set leak_cells [concat $leak_half [lreverse $leak_half]]
array set collector_of {LA A1 LB B1 LD VSS}
array set leak_offset {VSS 0 A1 2.2 B1 3.1}
# the PCell spans 3.35 um either side of its end emitters; 0.35 um between rings (pSD.b)
set leak_pitch_x [expr {($leak_nx - 1) * 1.85 + 7.05}]

# pSD.b: 0.35 um between the rings of neighbouring cells, 0.39 um from a ring to the next row
set npn_pitch_x 7.05
set npn_pitch_y 7.5
set npn_x 14.0
set npn_y 10.0
set rows [expr {$array_y + 2 * $leak_rows}]
set centre_x [expr {$npn_x + ($array_x - 1) * $npn_pitch_x / 2.0}]
set centre_y [expr {$npn_y + ($rows - 1) * $npn_pitch_y / 2.0}]
set x_last [expr {$npn_x + ($array_x - 1) * $npn_pitch_x}]
set npn_right [expr {$x_last + 3.35}]
set npn_top [expr {$npn_y + ($rows - 1) * $npn_pitch_y + 3.78}]
set ring_left [expr {$npn_x - 3.35 - 2.0}]
set ring_bottom [expr {$npn_y - 3.33 - 2.0}]
set ring_right [expr {$npn_right + 2.0}]
set ring_top [expr {$npn_top + 2.0}]
# VSS columns on metal4 left and right of the substrate ring
set vss_left [expr {$ring_left - 3.0}]
set vss_right [expr {$ring_right + 3.0}]
set bus_left [expr {$npn_x - 2.5}]
set bus_right [expr {$x_last + 0.5}]

proc array_bus {net y} {
    global vss_left vss_right bus_left bus_right bus_rows
    if {$net eq "VSS"} {
        hline m3 $y [expr {$vss_left - 1.3}] [expr {$vss_right + 1.3}]
        foreach x [list $vss_left $vss_right] { stack $x $y 1.2 0.15 3 4 }
    } else {
        hline m3 $y $bus_left $bus_right
    }
    lappend bus_rows($net) $y
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$npn_y + $row * $npn_pitch_y}]
    set j [expr {$row - $leak_rows - $edge_rings}]
    if {$row < $leak_rows || $row >= $leak_rows + $array_y} {
        set band_row [expr {$row < $leak_rows ? $row : $row - $array_y}]
        for {set col 0} {$col < $leak_per_row} {incr col} {
            set kind [lindex $leak_cells [expr {$band_row * $leak_per_row + $col}]]
            set x [expr {$centre_x + ($col - ($leak_per_row - 1) / 2.0) * $leak_pitch_x - ($leak_nx - 1) * 1.85 / 2}]
            place npn13G2_nx$leak_nx $x $y
            leak $x $y $collector_of($kind)
        }
        foreach net {VSS A1 B1} { array_bus $net [expr {$y + $leak_offset($net)}] }
        continue
    }
    for {set col 0} {$col < $array_x} {incr col} {
        set x [expr {$npn_x + $col * $npn_pitch_x}]
        set i [expr {$col - $edge_rings}]
        if {$i < 0 || $j < 0 || $i >= $inner_x || $j >= $inner_y} {
            set kind D
        } else {
            set kind [lindex $cells [expr {$j * $inner_x + $i}]]
        }
        place npn13G2 $x $y
        junction $x $y {*}$nets_of($kind)
    }
    foreach net {VSS A1 qa2 B1 qb2} { array_bus $net [expr {$y + $bus_offset($net)}] }
}

# substrate ring: pSD active with contacts, metal1 on top
proc substrate_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1.0}] $x1 [expr {$y2 - 1.0}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 1.0}] $y2 [expr {$x2 - 1.0}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
        rect m1 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}
substrate_ring $ring_left $ring_bottom $ring_right $ring_top

# tie mesh: metal1 over the contacted rings, a line along every boundary between rows (leak
# bands too), joined to the VSS columns, and one along every boundary between the array's columns
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$npn_y + $row * $npn_pitch_y}]
    set low [expr {$row == 0 ? $y - 3.23 : $y - 4.42}]
    set high [expr {$row == $rows ? $y - 3.92 : $y - 2.63}]
    rect m1 [expr {$vss_left - 0.6}] $low [expr {$vss_right + 0.6}] $high
    set joint [expr {$row == $rows ? ($low + $high) / 2 : $y - 2.9}]
    foreach x [list $vss_left $vss_right] { stack $x $joint 0.5 0.2 1 4 }
}
set mesh_bottom [expr {$npn_y + $leak_rows * $npn_pitch_y - 3.13}]
set mesh_top [expr {$npn_y + ($leak_rows + $array_y - 1) * $npn_pitch_y + 3.58}]
for {set col 0} {$col <= $array_x} {incr col} {
    set x [expr {$npn_x + $col * $npn_pitch_x}]
    set low [expr {$col == 0 ? $x - 3.25 : $x - 4.4}]
    set high [expr {$col == $array_x ? $x - 3.9 : $x - 2.65}]
    rect m1 $low $mesh_bottom $high $mesh_top
}

# spines: each junction net on a metal4 column over the array's middle, taking every row's
# bus. A star on each spine's middle is the net's node: the spine, the resistor lead, the
# mirror's feed and the amplifier's sense line each join it on a line of their own.
# Each star carries its net's label (a pin for A1 and B1). Magic's resistance extraction
# joins the npn13G2 terminals, which it does not split, at a net's label, or without one at
# its strongest mosfet's drain; either elsewhere would run the junction current over a sense
# line or a feed in the rc netlist.
set spine_half 1.5
array set spine_x [list A1 [expr {$centre_x - 6}] B1 [expr {$centre_x - 2}] \
                       qa2 [expr {$centre_x + 2}] qb2 [expr {$centre_x + 6}]]
array set star_y [list A1 [expr {$centre_y + 9}] B1 [expr {$centre_y + 3}] \
                      qa2 [expr {$centre_y - 3}] qb2 [expr {$centre_y - 9}]]
array set feed_x [list A1 [expr {$centre_x - 10}] B1 [expr {$centre_x - 12}] qb2 [expr {$centre_x - 14}]]
set tap_end 1.0
foreach net {A1 B1 qa2 qb2} {
    set x $spine_x($net)
    set ys [lsort -real $bus_rows($net)]
    vline m4 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] $spine_half
    foreach y $ys { stack $x $y [expr {$spine_half - 0.2}] 0.15 3 4 }
    set y $star_y($net)
    rect m5 [expr {$x - $spine_half}] [expr {$y - 2.5}] [expr {$x + $spine_half}] [expr {$y + 2.5}]
    stack $x $y [expr {$spine_half - 0.2}] 2.3 4 5
    if {[info exists feed_x($net)]} {
        hline m5 [expr {$y + 2.0}] $feed_x($net) $x 0.5
        stack $feed_x($net) [expr {$y + 2.0}] 0.3 0.3 4 5
    }
    if {$net in {A1 B1}} { hline m5 [expr {$y - 2.25}] $tap_end $x 0.25 }
    label_at $net metal5 $x $y
}

# rppd row right of the junction array. R1's leads run on metal4 up the gap between them and
# on metal5 lanes above the row; R0's bottom leads, which share R0's current with nothing
# else, run on TopMetal1 (18 mohm/sq against 88 on metal4 and metal5) down the gap and along
# the row's bottom
set lead_half(A1) 1.0
set lead_half(B1) 1.0
set lead_half(qa2) 1.5
set lead_half(qb2) 1.5
# TopMetal1 lines 1.64 um apart at least (TM1.b)
set gap_x(qb2) [expr {$vss_right + 5.0}]
set gap_x(qa2) [expr {$gap_x(qb2) + 5.0}]
set gap_x(B1) [expr {$gap_x(qa2) + 4.0}]
set gap_x(A1) [expr {$gap_x(B1) + 3.0}]
# 2 um leaves 0.6 um between the SalBlock frames of neighbouring units
set resistor_pitch 2.0
set resistor_left [expr {$gap_x(A1) + 4.0}]
set resistor_top [expr {$npn_top - 16.0}]
set resistor_bottom [expr {$resistor_top - $unit_length}]
set resistor_middle [expr {($resistor_top + $resistor_bottom) / 2}]

# 0.4 um metal3 link tracks, 0.5 um apart: each ladder's links alternate between its track
# above and below the row; the stubs to the leads cross them on metal2
set link_pitch 0.9
set link_names [lmap {name top bottom count} $ladders {set name}]
set index 0
foreach name $link_names {
    set link_y(top,$name) [expr {$resistor_top + 1.0 + $index * $link_pitch}]
    set link_y(bottom,$name) [expr {$resistor_bottom - 1.0 - $index * $link_pitch}]
    incr index
}
set top_vss_y [expr {$resistor_top + 1.0 + $index * $link_pitch}]
set tail_y [expr {$resistor_bottom - 1.0 - $index * $link_pitch}]
set bottom_vss_y [expr {$tail_y - 1.5}]
set top_stack_y [expr {$top_vss_y + 1.0}]
set bottom_stack_y [expr {$bottom_vss_y - 2.5}]
array set lane_y [list A2 [expr {$resistor_top + 9}] B2 [expr {$resistor_top + 12}] \
                      A1 [expr {$resistor_top + 15}] B1 [expr {$resistor_top + 18}] \
                      qa2 [expr {$resistor_bottom - 13}] qb2 [expr {$resistor_bottom - 18}]]

set row [concat DUMMY $ladder_row DUMMY ROUT_TAIL TAIL_DUMMY]
foreach {name top bottom count} $ladders {
    if {$count % 2 == 0} { error "dbg_core.tcl: $name needs an odd unit count, its ends on opposite edges of the row" }
    if {[count_of $name $ladder_row] != $count} { error "dbg_core.tcl: ladder_row holds [count_of $name $ladder_row] units of $name, not $count" }
    set ladder_of($name) [list $top $bottom $count]
}
foreach {name top bottom length} $splits {
    if {[count_of $name $ladder_row] != 1} { error "dbg_core.tcl: ladder_row must hold one column of $name" }
}

set resistor_def($unit_length) [device rppd w 1 l $unit_length bar 0 guard 0]
proc resistor {length x y} {
    global resistor_def
    if {![info exists resistor_def($length)]} {
        set resistor_def($length) [device rppd w 1 l $length bar 0 guard 0]
    }
    place $resistor_def($length) $x $y
}

# a resistor end that carries current: the cell's two via1 cuts get four more on a metal1 and
# metal2 strip that leaves the row
proc end_vias {x pad side} {
    rect m1 [expr {$x - 0.48}] [expr {$pad - $side * 0.145}] [expr {$x + 0.48}] [expr {$pad + $side * 1.35}]
    rect via1 [expr {$x - 0.33}] [expr {$pad + $side * 0.35}] [expr {$x + 0.33}] [expr {$pad + $side * 1.25}]
    rect m2 [expr {$x - 0.43}] [expr {$pad - $side * 0.185}] [expr {$x + 0.43}] [expr {$pad + $side * 1.35}]
}

proc to_track {x pad y} {
    vline m2 $x $pad $y
    square via2 $x $y
}

# a ladder end on its link track, with two via2 cuts
proc link_end {x pad y} {
    end_vias $x $pad [expr {$y > $pad ? 1 : -1}]
    vline m2 $x $pad $y 0.3
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

# a ladder's top end up to a metal4 lead, through the link tracks
proc stub {x pad to} {
    global top_stack_y
    end_vias $x $pad 1
    vline m2 $x $pad $top_stack_y 0.3
    stack $x $top_stack_y 0.3 0.4 2 4
    vline m4 $x $top_stack_y $to 0.4
}

# R0 column: the two halves 2 um apart end to end, joined on metal1, centred on the row. Each
# outer end gets metal1 and metal2 with via1 cuts along the open end of the column, via2 and
# via3 arrays there when it is long enough, and a metal4 lead across the link tracks
set split_gap 2.0
proc split_column {x length top_lead bottom_lead} {
    global resistor_middle resistor_top resistor_bottom split_gap top_stack_y bottom_stack_y
    set segment [expr {round($length * 100) / 200.0}]
    if {2 * $segment + $split_gap > $resistor_top - $resistor_bottom} {
        error "dbg_core.tcl: R0 of $length um does not fit one column of the row"
    }
    set offset [expr {($segment + $split_gap) / 2}]
    resistor $segment $x [expr {$resistor_middle + $offset}]
    resistor $segment $x [expr {$resistor_middle - $offset}]
    rect m1 [expr {$x - 0.48}] [expr {$resistor_middle - $split_gap / 2 + 0.1}] \
        [expr {$x + 0.48}] [expr {$resistor_middle + $split_gap / 2 - 0.1}]
    foreach side {1 -1} lead [list $top_lead $bottom_lead] {
        set pad [expr {$resistor_middle + $side * ($segment + $split_gap / 2 + 0.24)}]
        set edge [expr {$side > 0 ? $resistor_top + 0.4 : $resistor_bottom - 0.4}]
        rect m1 [expr {$x - 0.48}] [expr {$pad - $side * 0.145}] [expr {$x + 0.48}] $edge
        rect via1 [expr {$x - 0.3}] [expr {$pad + $side * 0.35}] [expr {$x + 0.3}] [expr {$edge - $side * 0.1}]
        set from [expr {$pad + $side * 0.6}]
        set to [expr {$edge - $side * 0.7}]
        if {$side * ($to - $from) < 1.0} {
            set from [expr {$side > 0 ? $top_stack_y : $bottom_stack_y}]
            set to $from
        }
        rect m2 [expr {$x - 0.48}] [expr {$pad - $side * 0.185}] [expr {$x + 0.48}] [expr {$to + $side * 0.4}]
        rect m3 [expr {$x - 0.48}] [expr {$from - $side * 0.4}] [expr {$x + 0.48}] [expr {$to + $side * 0.4}]
        rect via2 [expr {$x - 0.35}] [expr {$from - $side * 0.3}] [expr {$x + 0.35}] [expr {$to + $side * 0.3}]
        rect via3 [expr {$x - 0.35}] [expr {$from - $side * 0.3}] [expr {$x + 0.35}] [expr {$to + $side * 0.3}]
        vline m4 $x $from $lead 0.75
    }
}

set x $resistor_left
set position 0
foreach name $row {
    set length [expr {$name eq "ROUT_TAIL" || $name eq "TAIL_DUMMY" ? $tail_length : $unit_length}]
    set column_x($name,[count_of $name [lrange $row 0 [expr {$position - 1}]]]) $x
    if {[info exists ladder_of($name)] || $name eq "DUMMY"} {
        resistor $length $x $resistor_middle
        if {$name eq "DUMMY"} {
            to_track $x [expr {$resistor_top + 0.24}] $top_vss_y
            to_track $x [expr {$resistor_bottom - 0.24}] $bottom_vss_y
        }
    } elseif {$name in {ROUT_TAIL TAIL_DUMMY}} {
        # the tail and its dummy stand on the row's bottom edge
        resistor $length $x [expr {$resistor_bottom + $length / 2.0}]
        set tail_top [expr {$resistor_bottom + $length + 0.24}]
        if {$name eq "ROUT_TAIL"} {
            link_end $x [expr {$resistor_bottom - 0.24}] $tail_y
        } else {
            to_track $x [expr {$resistor_bottom - 0.24}] $bottom_vss_y
        }
    } else {
        set split_x($name) $x
    }
    set x [expr {$x + $resistor_pitch}]
    incr position
}
set resistor_right [expr {$x - $resistor_pitch}]

# the tail's upper end reaches VSS over its dummy's upper end and down right of the row
set strap_x [expr {$resistor_right + $resistor_pitch}]
hline m2 $tail_top $column_x(ROUT_TAIL,0) $strap_x 0.3
vline m2 $strap_x $tail_top $bottom_vss_y 0.3
square via2 $strap_x $bottom_vss_y

# ladders: unit 0's top end is the ladder's top, the last unit's bottom end its bottom
foreach name $link_names {
    lassign $ladder_of($name) top bottom count
    set xs [lsort -real [lmap key [array names column_x $name,*] {set column_x($key)}]]
    if {$name in $reversed_ladders} { set xs [lreverse $xs] }
    set ends_x($name) [list [lindex $xs 0] [lindex $xs end]]
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [lindex $xs $k]
        set xb [lindex $xs [expr {$k + 1}]]
        if {$k % 2 == 0} {
            set side bottom
            set pad [expr {$resistor_bottom - 0.24}]
        } else {
            set side top
            set pad [expr {$resistor_top + 0.24}]
        }
        link_end $xa $pad $link_y($side,$name)
        link_end $xb $pad $link_y($side,$name)
        hline m3 $link_y($side,$name) [expr {min($xa, $xb) - 0.4}] [expr {max($xa, $xb) + 0.4}]
    }
    set xe [lindex $xs end]
    link_end $xe [expr {$resistor_bottom - 0.24}] [expr {$bottom eq "VSS" ? $bottom_vss_y : $tail_y}]
}
hline m3 $tail_y [expr {[lindex $ends_x(ROUT) 1] - 0.4}] [expr {$column_x(ROUT_TAIL,0) + 0.4}]
hline m3 $top_vss_y [expr {$vss_right - 1.3}] $column_x(DUMMY,1)
stack $vss_right $top_vss_y 1.2 0.15 3 4
hline m3 $bottom_vss_y [expr {$vss_right - 1.3}] [expr {$strap_x + 0.3}] 1.0
stack $vss_right $bottom_vss_y 1.2 0.8 3 4
label_at VSS metal4 $vss_right $bottom_vss_y

# R0 columns: top ends are the A2 and B2 stars, where R1's lead, the feed and the tap join
# the joint between the halves carries the schematic's name, for probes
foreach {name top bottom length} $splits {
    split_column $split_x($name) $length $lane_y($top) $lane_y($bottom)
    label_at [string tolower $name]_1 metal1 $split_x($name) $resistor_middle
}

# leads from the junction stars: A1 and B1 up to their R1's top end
foreach net {A1 B1} ladder {R1A1 R1B1} {
    set half $lead_half($net)
    set y $star_y($net)
    hline m5 $y [expr {$spine_x($net) + $spine_half}] [expr {$gap_x($net) + $half}] 1.5
    stack $gap_x($net) $y [expr {$half - 0.2}] 1.3 4 5
    vline m4 $gap_x($net) [expr {$y - 1.5}] [expr {$lane_y($net) + 1.0}] $half
    set x [lindex $ends_x($ladder) 0]
    hline m5 $lane_y($net) [expr {$gap_x($net) - $half}] [expr {$x + 0.4}] 1.0
    stack $gap_x($net) $lane_y($net) [expr {$half - 0.2}] 0.8 4 5
    stub $x [expr {$resistor_top + 0.24}] [expr {$lane_y($net) + 0.8}]
    stack $x $lane_y($net) 0.3 0.8 4 5
}
# qa2 and qb2: TopMetal1 from the star, down the gap and along the row to R0's bottom end;
# TopVia1 arrays need 0.42 um of TopMetal1 around their cuts (TV1.d)
foreach {name top net length} $splits {
    set half $lead_half($net)
    set x $split_x($name)
    set y $star_y($net)
    rect m6 [expr {$spine_x($net) - $spine_half}] [expr {$y - 2.0}] [expr {$spine_x($net) + $spine_half}] [expr {$y + 2.0}]
    stack $spine_x($net) $y 1.0 1.5 5 6
    hline m6 $y $spine_x($net) [expr {$gap_x($net) + $half}] $half
    vline m6 $gap_x($net) [expr {$lane_y($net) - $half}] [expr {$y + $half}] $half
    hline m6 $lane_y($net) [expr {$gap_x($net) - $half}] [expr {$x + 1.6}] $half
    rect m4 [expr {$x - 1.25}] [expr {$lane_y($net) - 1.5}] [expr {$x + 1.25}] [expr {$lane_y($net) + 1.5}]
    stack $x $lane_y($net) 1.25 1.5 4 5
    stack $x $lane_y($net) 1.0 1.0 5 6
}
# A2 and B2 stars: R1's lead leaves to the right, the tap to the left
foreach {name net bottom length} $splits ladder {R1A2 R1B2} {
    set x [lindex $ends_x($ladder) 0]
    set y $lane_y($net)
    hline m5 $y $split_x($name) [expr {$x + 0.4}] 1.0
    stack $split_x($name) $y 0.55 0.8 4 5
    stub $x [expr {$resistor_top + 0.24}] [expr {$y + 0.8}]
    stack $x $y 0.3 0.8 4 5
    hline m5 $y $tap_end $split_x($name) 0.25
    label_at $net metal5 $split_x($name) $y
}
# VREF: ROUT's top end, where the a copy's and the sink's feed arrives and the port sits
set vref_x [lindex $ends_x(ROUT) 0]
stub $vref_x [expr {$resistor_top + 0.24}] [expr {$top_stack_y + 1.0}]
label_at VREF metal4 $vref_x [expr {$top_stack_y + 1.0}]

# mos unit: via1 on drain (left), source (right) and the lower gate bar
proc mos_pins {x y width length} {
    set side [expr {$length / 2.0 + 0.19}]
    set gate [expr {$y - $width / 2.0 - 0.22}]
    foreach px [list [expr {$x - $side}] [expr {$x + $side}]] {
        square m1 $px $y
        square via1 $px $y
    }
    square m1 $x $gate
    square via1 $x $gate
    return [list [expr {$x - $side}] [expr {$x + $side}] $gate]
}

proc buses {group names y x1 x2} {
    global bus_y
    foreach name [lsort -unique $names] {
        set bus_y($group:$name) $y
        hline m3 $y $x1 $x2
        set y [expr {$y + 0.9}]
    }
    return $y
}

# one unit, spec {drain gate source}, "dummy" (every pin on the rail) or "" (none): gate and
# source go down to the group below the row, the drain up to the group above it
proc unit {def x y width length spec low high rail} {
    global bus_y
    if {$spec eq ""} { return }
    place $def $x $y
    lassign [mos_pins $x $y $width $length] pd ps pg
    if {$spec eq "dummy"} {
        foreach px [list $pd $ps $x] py [list $y $y $pg] { to_track $px $py $bus_y(below:$rail) }
        return
    }
    lassign $spec d g s
    to_track $pd $y $bus_y($high:$d)
    to_track $x $pg $bus_y($low:$g)
    to_track $ps $y $bus_y($low:$s)
}

# columns at a fixed pitch from x, each a lower and an upper unit as {def width length spec}
proc columns {x pitch lower upper lower_seq upper_seq} {
    set result {}
    foreach l $lower_seq u $upper_seq {
        lappend result [list $x [concat $lower [list $l]] [concat $upper [list $u]]]
        set x [expr {$x + $pitch}]
    }
    return $result
}

# a row of lower units under a row of upper units, with bus groups below, between and above
# the rows; an upper dummy stands only over a lower dummy, whose gate its gate stub crosses
proc stacked_array {columns lower_width upper_width y0 x1 x2 rail} {
    set below [list $rail]
    set middle {}
    set above {}
    foreach column $columns {
        lassign $column x lower upper
        set l [lindex $lower 3]
        set u [lindex $upper 3]
        if {[llength $l] == 3} {
            lappend below {*}[lrange $l 1 2]
            lappend middle [lindex $l 0]
        }
        if {[llength $u] == 3} {
            lappend middle {*}[lrange $u 1 2]
            lappend above [lindex $u 0]
        }
    }
    set y [buses below $below $y0 $x1 $x2]
    set lower_y [expr {$y + $lower_width / 2.0 + 1.2}]
    set y [buses middle $middle [expr {$lower_y + $lower_width / 2.0 + 1.2}] $x1 $x2]
    set upper_y [expr {$y + $upper_width / 2.0 + 1.2}]
    set top [buses above $above [expr {$upper_y + $upper_width / 2.0 + 1.2}] $x1 $x2]
    foreach column $columns {
        lassign $column x lower upper
        lassign $lower def width length spec
        unit $def $x $lower_y $width $length $spec below middle $rail
        lassign $upper def width length spec
        unit $def $x $upper_y $width $length $spec middle above $rail
    }
    return [list $lower_y $upper_y $top]
}

# nmos sink above the junction array and the rppd row, inside a substrate ring
set sink_def [device sg13_lv_nmos w $sink_width l $sink_length nf 1 viasrc 0 viadrn 0 viagate 0]
set sink_cascode_def [device sg13_lv_nmos w $sink_cascode_width l $sink_cascode_length nf 1 viasrc 0 viadrn 0 viagate 0]
foreach {name d g s cascode} $sinks {
    set lower_of($name) [list $d $g $s]
    set upper_of($name) $cascode
}
set lower_seq [concat dummy [lmap name $sink_row {set lower_of($name)}] dummy]
set upper_seq [concat dummy [lmap name $sink_row {set upper_of($name)}] dummy]
# sink units are 40.7 um long; 1.3 um leaves room for the metal1 pads
set sink_pitch [expr {$sink_length + 2.0}]
set sink_x [expr {$npn_x + $sink_pitch / 2.0 - 3.0}]
set sink_left [expr {$npn_x - 5.0}]
set sink_right [expr {$sink_x + ([llength $lower_seq] - 0.5) * $sink_pitch}]
set sink_bottom [expr {max($npn_top + 4.0, $lane_y(B1) + 2.0)}]
array unset bus_y
set sink_columns [columns $sink_x $sink_pitch [list $sink_def $sink_width $sink_length] \
                      [list $sink_cascode_def $sink_cascode_width $sink_cascode_length] $lower_seq $upper_seq]
lassign [stacked_array $sink_columns $sink_width $sink_cascode_width \
             [expr {$sink_bottom + 2.5}] $sink_left $sink_right VSS] lower_y upper_y sink_top
substrate_ring [expr {$sink_left - 2.0}] $sink_bottom [expr {$sink_right + 2.0}] [expr {$sink_top + 1.5}]
set y [expr {$sink_bottom + 0.5}]
square via1 [expr {$sink_left - 1.5}] $y
to_track [expr {$sink_left - 1.5}] $y $bus_y(below:VSS)
hline m3 $bus_y(below:VSS) [expr {$vss_left - 1.3}] $sink_left
foreach x [list $vss_left $vss_right] {
    stack $x $bus_y(below:VSS) 1.2 0.15 3 4
    vline m4 $x $ring_bottom [expr {$bus_y(below:VSS) + 0.3}] 1.5
}
array set sink_bus [array get bus_y]
set sink_top [expr {$sink_top + 1.5}]

# pmos mirror above everything, in one nwell with a VDD tap below and above; each unit over
# its cascode, with a dummy at each end of the row; the injection copies' cascodes stand over
# dummy units, their short fingers in a group right of the row under VREF's leak dummy
set mirror_def [device sg13_lv_pmos w $unit_width l $mirror_length nf 1 viasrc 0 viadrn 0 viagate 0]
set cascode_def [device sg13_lv_pmos w $unit_width l $cascode_length nf 1 viasrc 0 viadrn 0 viagate 0]
set injection_def [device sg13_lv_pmos w $unit_width l $injection_length nf 1 viasrc 0 viadrn 0 viagate 0]
set vref_leak_def [device sg13_lv_pmos w $vref_leak_width l $vref_leak_length nf 1 viasrc 0 viadrn 0 viagate 0]
foreach {name gate out units cascodes} $mirrors {
    if {[count_of $name $mirror_row] != $cascodes} { error "dbg_core.tcl: mirror_row holds [count_of $name $mirror_row] units of $name, not $cascodes" }
    set joint dp[string tolower $name]
    set lower_of($name) [expr {$units ? [list $joint $gate VDD] : "dummy"}]
    set upper_of($name) [list $out CASP $joint]
}
set lower_seq [concat dummy [lmap name $mirror_row {set lower_of($name)}] dummy]
set upper_seq [concat dummy [lmap name $mirror_row {set upper_of($name)}] dummy]
foreach {name gate joint} $injections { set injection_of($name) [list $joint $gate VDD] }
set injection_seq [concat dummy [lmap name $injection_row {set injection_of($name)}] dummy]
set first [expr {([llength $injection_seq] - $vref_leak_fingers) / 2}]
set injection_upper [lrepeat [llength $injection_seq] {}]
for {set k 0} {$k < $vref_leak_fingers} {incr k} {
    lset injection_upper [expr {$first + $k}] {VREF VREF VREF}
}
# 1.6 um between units keeps their metal1 pads 0.8 um apart
set pmos_pitch [expr {$mirror_length + 1.6}]
set injection_pitch [expr {ceil(($injection_length + 1.6) * 20) / 20.0}]
set pmos_x [expr {$npn_x + 2.0}]
set pmos_left [expr {$npn_x - 5.0}]
set injection_x [expr {$pmos_x + ([llength $lower_seq] - 0.5) * $pmos_pitch + $injection_pitch / 2.0}]
set pmos_right [expr {$injection_x + ([llength $injection_seq] - 0.5) * $injection_pitch}]
set pmos_columns [concat \
    [columns $pmos_x $pmos_pitch [list $mirror_def $unit_width $mirror_length] \
         [list $cascode_def $unit_width $cascode_length] $lower_seq $upper_seq] \
    [columns $injection_x $injection_pitch [list $injection_def $unit_width $injection_length] \
         [list $vref_leak_def $vref_leak_width $vref_leak_length] $injection_seq $injection_upper]]
set tap_y [expr {$sink_top + 4.0}]
array unset bus_y
lassign [stacked_array $pmos_columns $unit_width $unit_width \
             [expr {$tap_y + 1.5}] $pmos_left $pmos_right VDD] lower_y upper_y pmos_top
set top_tap_y [expr {$pmos_top + 0.6}]
foreach y [list $tap_y $top_tap_y] {
    rect ntap $pmos_left [expr {$y - 0.5}] $pmos_right [expr {$y + 0.5}]
    rect ntapc [expr {$pmos_left + 0.3}] [expr {$y - 0.2}] [expr {$pmos_right - 0.3}] [expr {$y + 0.2}]
    hline m1 $y [expr {$pmos_left + 0.2}] [expr {$pmos_right - 0.2}] 0.3
    square via1 [expr {$pmos_left + 1.0}] $y
    to_track [expr {$pmos_left + 1.0}] $y $bus_y(below:VDD)
}
rect nwell [expr {$pmos_left - 0.5}] [expr {$tap_y - 1.0}] [expr {$pmos_right + 0.5}] [expr {$top_tap_y + 1.0}]
foreach {net group} {GA below GB below CASP middle} {
    label_at $net metal3 [expr {$pmos_left + 0.3}] $bus_y($group:$net)
}

# VDD on a 5 um TopMetal1 strap over the row, down to the VDD bus at every lower unit's source,
# so that the injection copies at the row's far end see core A's supply; the stacks keep
# clear of the feeds crossing the row on metal4
set nin2_x [expr {$npn_x + 20.0}]
set crossing [list $feed_x(A1) $feed_x(B1) $feed_x(qb2) $split_x(R0A) $split_x(R0B) $vref_x $nin2_x]
set strap_y $bus_y(below:VDD)
rect m6 [expr {$pmos_left - 1.0}] [expr {$strap_y - 2.5}] [expr {$pmos_right + 1.0}] [expr {$strap_y + 2.5}]
foreach column $pmos_columns {
    lassign $column x lower
    lassign $lower def width length spec
    if {$spec eq ""} { continue }
    set source [expr {$x + $length / 2.0 + 0.19}]
    if {[tcl::mathfunc::min {*}[lmap other $crossing {expr {abs($other - $source)}}]] < 1.5} { continue }
    rect via3 [expr {$source - 0.3}] [expr {$strap_y - 0.15}] [expr {$source + 0.3}] [expr {$strap_y + 0.15}]
    square m4 $source $strap_y 0.4
    square via4 $source $strap_y 0.2
    square via5 $source $strap_y 0.31
}
label_at VDD metal6 [expr {($pmos_left + $pmos_right) / 2}] $strap_y

# feeds: the mirror outputs on metal4 down to their stars and to the sink, current sources
# whose wires need no width
foreach net {A1 B1 qb2} {
    set x $feed_x($net)
    stack $x $bus_y(above:$net) 0.3 0.15 3 4
    vline m4 $x [expr {$star_y($net) + 1.5}] [expr {$bus_y(above:$net) + 0.3}] 0.5
}
foreach {name net bottom length} $splits {
    set x $split_x($name)
    stack $x $bus_y(above:$net) 0.55 0.15 3 4
    vline m4 $x $lane_y($net) [expr {$bus_y(above:$net) + 0.3}] 0.75
}
foreach y [list $bus_y(above:VREF) $bus_y(middle:VREF) $sink_bus(above:VREF)] {
    stack $vref_x $y 0.3 0.15 3 4
}
vline m4 $vref_x $top_stack_y [expr {$bus_y(above:VREF) + 0.3}] 0.4
foreach y [list $bus_y(above:nin2) $sink_bus(above:nin2) $sink_bus(middle:nin2)] {
    stack $nin2_x $y 0.3 0.15 3 4
}
vline m4 $nin2_x [expr {$sink_bus(middle:nin2) - 0.3}] [expr {$bus_y(above:nin2) + 0.3}] 0.4
set nin_x [expr {$nin2_x + 2.0}]
foreach y [list $sink_bus(below:nin) $sink_bus(middle:nin)] { stack $nin_x $y 0.3 0.15 3 4 }
vline m4 $nin_x [expr {$sink_bus(below:nin) - 0.3}] [expr {$sink_bus(middle:nin) + 0.3}] 0.4

select top cell
gds write build/layout/dbg_core_magic.gds
quit -noprompt
