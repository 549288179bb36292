# junction arrays: N1 Q1 units and 8 N1 Q2 units per core
set N1 32
# leak dummies per core: npn13G2 with leak_nx emitters, collector on that core's Q1 node,
# base and emitter on VSS; a band below and a band above the array, leak_per_row to a row
set leak_dummies 36
set leak_nx 10
set leak_per_row 6
# rings of all-VSS npn13G2 around the matched array
set edge_rings 1

# rppd ladders as name, top net, bottom net, units and length
set unit_length 200
set ladders [list \
    [list R1A1 A1 VSS 7 $unit_length] \
    [list R1A2 A2 VSS 7 $unit_length] \
    [list R1B1 B1 VSS 7 $unit_length] \
    [list R1B2 B2 VSS 7 $unit_length] \
    [list ROUT VREF rout_tail 5 $unit_length]]
# the part units' lengths come from the schematic netlist: LVS merges series resistors and
# allows 1 %, so a stale R0A or ROUT_TAIL would still match
proc netlist_length {name} {
    set file [open build/netlist/dbg_core.spice]
    set text [read $file]
    close $file
    if {![regexp -line "^X$name \[^\n\]* l=(\[0-9.\]+)u" $text -> length]} {
        error "dbg_core.tcl: no length for X$name in build/netlist/dbg_core.spice"
    }
    return $length
}
set odd_resistors [list \
    [list R0A A2 qa2 1 [netlist_length R0A]] \
    [list R0B B2 qb2 1 [netlist_length R0B]] \
    [list ROUT_TAIL rout_tail VSS 1 [netlist_length ROUT_TAIL]]]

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
    S GB nin 5 5
}
# the injection copies' short fingers, a group of their own right of the mirror row, as name,
# gate, joint and units
set injection_length 2.33
set injections {
    I1 GA dpi1 4
    I2 GA dpi2 4
}

# nmos sink: MN1 and MN2 fingers with MNC's fingers over the two MN2 fingers in the middle,
# as name, drain, gate, source, the cascode's {drain gate source} ({} for none) and units
set sink_width 8
set sink_length 40
set sink_cascode_width 10
set sink_cascode_length 5
set sinks {
    1 nin nin VSS {} 4
    2 ns nin VSS {} 2
    2c ns nin VSS {VREF CASN ns} 2
}

set ports {VDD VSS VREF GA GB A1 A2 B1 B2 CASP CASN}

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

# a mirror-symmetric row: half of each kind on either side, odd units in the middle
proc symmetric {counts} {
    set half {}
    set middle {}
    foreach {name count} $counts {
        lappend half $name [expr {$count / 2}]
        if {$count % 2} { lappend middle $name }
    }
    set side [spread $half]
    return [concat $side $middle [lreverse $side]]
}

# left channel: one metal4 track a net, fed by metal3 or metal5 spurs; the joints inside a
# block (dp*, ns) stay off it
set channel_nets {VSS VDD GA GB CASP CASN A1 A2 B1 B2 VREF qa2 qb2 nin rout_tail}
# 0.6 um tracks 0.6 um apart, clear of the 0.24 um that wide metal4 needs
set track_pitch 1.2
set channel_left 2.0
set index 0
foreach net $channel_nets {
    set track($net) [expr {$channel_left + $index * $track_pitch}]
    incr index
}
set block_left [expr {$channel_left + $index * $track_pitch + 3.0}]

proc spur {net y x {layer m3}} {
    global track reach
    set x0 $track($net)
    if {$layer eq "m3"} {
        hline m3 $y $x0 $x
        square via3 $x0 $y 0.25
    } else {
        hline m5 $y $x0 $x
        square via4 $x0 $y 0.25
        square via3 $x $y 0.25
        square via4 $x $y 0.25
    }
    lappend reach($net) $y
}

# npn13G2 cell: collector bar above the emitter, base bar below, emitter on metal2
proc junction {x y base emitter} {
    global bus_offset
    rect m1 [expr {$x - 0.925}] [expr {$y - 1.25}] [expr {$x - 0.6}] [expr {$y + 1.26}]
    rect m1 [expr {$x - 2.3}] [expr {$y + 0.89}] [expr {$x - 0.9}] [expr {$y + 1.39}]
    square via1 [expr {$x - 2.0}] [expr {$y + 1.14}]
    vline m2 [expr {$x - 2.0}] [expr {$y + 1.14}] [expr {$y + $bus_offset($base)}]
    square via2 [expr {$x - 2.0}] [expr {$y + $bus_offset($base)}]
    vline m2 $x [expr {$y - 0.2}] [expr {$y + $bus_offset($emitter)}]
    square via2 $x [expr {$y + $bus_offset($emitter)}]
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
set npn_x [expr {$block_left + 6.0}]
set npn_y 8.0
set rows [expr {$array_y + 2 * $leak_rows}]
set centre_x [expr {$npn_x + ($array_x - 1) * $npn_pitch_x / 2.0}]
set right [expr {$npn_x + ($array_x - 1) * $npn_pitch_x + 3.0}]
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
        foreach net {VSS A1 B1} {
            spur $net [expr {$y + $leak_offset($net)}] $right
        }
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
    foreach net {VSS A1 qa2 B1 qb2} {
        spur $net [expr {$y + $bus_offset($net)}] $right
    }
}
set npn_right [expr {$npn_x + ($array_x - 1) * $npn_pitch_x + 3.35}]
set npn_top [expr {$npn_y + ($rows - 1) * $npn_pitch_y + 3.78}]

# substrate ring: pSD active with contacts, metal1 on top
proc substrate_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1.0}] $x1 [expr {$y2 - 1.0}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 1.0}] $y2 [expr {$x2 - 1.0}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
        rect m1 [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}

set ring_left [expr {$npn_x - 3.35 - 2.0}]
set ring_bottom [expr {$npn_y - 3.33 - 2.0}]
substrate_ring $ring_left $ring_bottom [expr {$npn_right + 2.0}] [expr {$npn_top + 2.0}]
set y [expr {$ring_bottom + 0.5}]
square via1 [expr {$ring_left + 0.5}] $y
square via2 [expr {$ring_left + 0.5}] $y
spur VSS $y [expr {$ring_left + 0.5}]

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

proc to_track {x pad y} {
    vline m2 $x $pad $y
    square via2 $x $y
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

# columns at a fixed pitch from x, each a lower and an upper unit as {def length spec}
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
        set l [lindex $lower 2]
        set u [lindex $upper 2]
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
        lassign $lower def length spec
        unit $def $x $lower_y $lower_width $length $spec below middle $rail
        lassign $upper def length spec
        unit $def $x $upper_y $upper_width $length $spec middle above $rail
    }
    return [list $lower_y $upper_y $top]
}

# every bus of a block to its channel track, from the block's left end
proc block_spurs {x} {
    global bus_y track
    foreach name [array names bus_y] {
        set net [lindex [split $name :] end]
        if {[info exists track($net)]} { spur $net $bus_y($name) $x }
    }
}

# nmos sink above the junction array, inside a substrate ring; the sequence is
# mirror-symmetric, so MN1, MN2 and MNC each have their centroid in the middle
set sink_def [device sg13_lv_nmos w $sink_width l $sink_length nf 1 viasrc 0 viadrn 0 viagate 0]
set sink_cascode_def [device sg13_lv_nmos w $sink_cascode_width l $sink_cascode_length nf 1 viasrc 0 viadrn 0 viagate 0]
set counts {}
foreach {name d g s cascode count} $sinks {
    lappend counts $name $count
    set lower_of($name) [list $d $g $s]
    set upper_of($name) $cascode
}
set sequence [symmetric $counts]
set lower_seq [concat dummy [lmap name $sequence {set lower_of($name)}] dummy]
set upper_seq [concat dummy [lmap name $sequence {set upper_of($name)}] dummy]
# sink units are 40.7 um long; 1.3 um leaves room for the metal1 pads
set sink_pitch [expr {$sink_length + 2.0}]
set sink_x [expr {$npn_x + $sink_pitch / 2.0 - 3.0}]
set sink_left [expr {$npn_x - 5.0}]
set sink_right [expr {$sink_x + ([llength $lower_seq] - 0.5) * $sink_pitch}]
set sink_bottom [expr {$npn_top + 4.0}]
array unset bus_y
set sink_columns [columns $sink_x $sink_pitch [list $sink_def $sink_length] \
                      [list $sink_cascode_def $sink_cascode_length] $lower_seq $upper_seq]
lassign [stacked_array $sink_columns $sink_width $sink_cascode_width \
             [expr {$sink_bottom + 2.5}] $sink_left $sink_right VSS] lower_y upper_y sink_top
substrate_ring [expr {$sink_left - 2.0}] $sink_bottom [expr {$sink_right + 2.0}] [expr {$sink_top + 1.5}]
set y [expr {$sink_bottom + 0.5}]
square via1 [expr {$sink_left - 1.5}] $y
to_track [expr {$sink_left - 1.5}] $y $bus_y(below:VSS)
block_spurs $sink_left
set sink_top [expr {$sink_top + 1.5}]

# rppd row right of the junction array and under the sink, whose width it shares
# each ladder's links alternate between its track above and below the row
# 2 um leaves 0.6 um between the SalBlock frames of neighbouring units
set resistor_pitch 2.0
# 0.4 um metal3 links, 0.5 um apart
set link_pitch 0.9
set link_count [expr {[llength $ladders] + [llength $odd_resistors]}]
set resistor_left [expr {$npn_right + 8.0}]
set resistor_top [expr {$sink_bottom - 2.5 - $link_count * $link_pitch}]

set counts {}
foreach ladder $ladders { lappend counts [lindex $ladder 0] [lindex $ladder 3] }
set row [concat DUMMY [spread $counts] DUMMY DUMMY]
foreach ladder $odd_resistors { lappend row [lindex $ladder 0] }
lappend row DUMMY_ODD
# the odd group's dummy is as long as its longest resistor
set odd_dummy_length [tcl::mathfunc::max {*}[lmap ladder $odd_resistors {lindex $ladder 4}]]

array set resistor_def {}
foreach ladder [concat $ladders $odd_resistors] {
    lassign $ladder name top bottom count length
    set ladder_of($name) $ladder
    if {![info exists resistor_def($length)]} {
        set resistor_def($length) [device rppd w 1 l $length bar 0 guard 0]
    }
}
foreach length [list $unit_length $odd_dummy_length] {
    if {![info exists resistor_def($length)]} {
        set resistor_def($length) [device rppd w 1 l $length bar 0 guard 0]
    }
}

set index 0
foreach name [concat [lmap l $ladders {lindex $l 0}] [lmap l $odd_resistors {lindex $l 0}]] {
    set link_track($name) $index
    incr index
}
set end_nets [lsort -unique [concat VSS [lmap ladder [concat $ladders $odd_resistors] {lindex $ladder 2}]]]
set top_link_y [expr {$resistor_top + 1.0}]
set top_vss_y [expr {$top_link_y + $link_count * $link_pitch}]
set longest [tcl::mathfunc::max $unit_length $odd_dummy_length]
set bottom_link_y [expr {$resistor_top - $longest - 0.5 - 1.0}]
set index 0
foreach net $end_nets {
    set end_y($net) [expr {$bottom_link_y - ($link_count + $index) * $link_pitch}]
    incr index
}

set x $resistor_left
set seen {}
foreach name $row {
    if {[string match DUMMY* $name]} {
        set length [expr {$name eq "DUMMY" ? $unit_length : $odd_dummy_length}]
    } else {
        set length [lindex $ladder_of($name) 4]
    }
    set centre [expr {$resistor_top - 0.5 - $length / 2.0}]
    place $resistor_def($length) $x $centre
    set pad_top [expr {$centre + $length / 2.0 + 0.24}]
    set pad_bottom [expr {$centre - $length / 2.0 - 0.24}]
    set position($name,[llength [lsearch -all $seen $name]]) [list $x $pad_top $pad_bottom]
    lappend seen $name
    if {[string match DUMMY* $name]} {
        to_track $x $pad_top $top_vss_y
        to_track $x $pad_bottom $end_y(VSS)
    }
    set x [expr {$x + $resistor_pitch}]
}
set resistor_right $x

foreach ladder [concat $ladders $odd_resistors] {
    lassign $ladder name top bottom count length
    set above [expr {$top_link_y + $link_track($name) * $link_pitch}]
    set below [expr {$bottom_link_y - $link_track($name) * $link_pitch}]
    lassign $position($name,0) x0 pad_top pad_bottom
    if {$count % 2} {
        to_track $x0 $pad_top $above
        hline m3 $above $resistor_left $x0
        spur $top $above $resistor_left m5
    } else {
        to_track $x0 $pad_bottom $below
        hline m3 $below $resistor_left $x0
        spur $top $below $resistor_left m5
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign $position($name,$k) xa ta ba
        lassign $position($name,[expr {$k + 1}]) xb tb bb
        if {($k + $count) % 2} {
            to_track $xa $ba $below
            to_track $xb $bb $below
            hline m3 $below $xa $xb
        } else {
            to_track $xa $ta $above
            to_track $xb $tb $above
            hline m3 $above $xa $xb
        }
    }
    lassign $position($name,[expr {$count - 1}]) xe te be
    to_track $xe $be $end_y($bottom)
    lappend end_reach($bottom) $xe
}
hline m3 $top_vss_y $resistor_left [expr {$resistor_right - $resistor_pitch}]
spur VSS $top_vss_y $resistor_left m5
foreach net $end_nets {
    if {![info exists end_reach($net)]} { continue }
    hline m3 $end_y($net) $resistor_left [tcl::mathfunc::max {*}$end_reach($net)]
    spur $net $end_y($net) $resistor_left m5
}
hline m3 $end_y(VSS) $resistor_left [expr {$resistor_right - $resistor_pitch}]

# pmos mirror above everything, in one nwell with a VDD tap below and above; each unit over
# its cascode, the row mirror-symmetric with a dummy at each end; the injection copies'
# cascodes stand over dummy units, their short fingers in a symmetric group right of the row
set mirror_def [device sg13_lv_pmos w $unit_width l $mirror_length nf 1 viasrc 0 viadrn 0 viagate 0]
set cascode_def [device sg13_lv_pmos w $unit_width l $cascode_length nf 1 viasrc 0 viadrn 0 viagate 0]
set injection_def [device sg13_lv_pmos w $unit_width l $injection_length nf 1 viasrc 0 viadrn 0 viagate 0]
set counts {}
foreach {name gate out units cascodes} $mirrors {
    lappend counts $name $cascodes
    set joint dp[string tolower $name]
    set lower_of($name) [expr {$units ? [list $joint $gate VDD] : "dummy"}]
    set upper_of($name) [list $out CASP $joint]
}
set sequence [symmetric $counts]
set lower_seq [concat dummy [lmap name $sequence {set lower_of($name)}] dummy]
set upper_seq [concat dummy [lmap name $sequence {set upper_of($name)}] dummy]
set counts {}
foreach {name gate joint units} $injections {
    lappend counts $name $units
    set injection_of($name) [list $joint $gate VDD]
}
set injection_seq [concat dummy [lmap name [symmetric $counts] {set injection_of($name)}] dummy]
# 1.6 um between units keeps their metal1 pads 0.8 um apart
set pmos_pitch [expr {$mirror_length + 1.6}]
set injection_pitch [expr {ceil(($injection_length + 1.6) * 20) / 20.0}]
set pmos_x [expr {$npn_x + 2.0}]
set pmos_left [expr {$npn_x - 5.0}]
set injection_x [expr {$pmos_x + ([llength $lower_seq] - 0.5) * $pmos_pitch + $injection_pitch / 2.0}]
set pmos_right [expr {$injection_x + ([llength $injection_seq] - 0.5) * $injection_pitch}]
set pmos_columns [concat \
    [columns $pmos_x $pmos_pitch [list $mirror_def $mirror_length] [list $cascode_def $cascode_length] \
         $lower_seq $upper_seq] \
    [columns $injection_x $injection_pitch [list $injection_def $injection_length] {{} 0} \
         $injection_seq [lrepeat [llength $injection_seq] {}]]]
set tap_y [expr {max($sink_top, $top_vss_y) + 4.0}]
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
block_spurs $pmos_left

# channel tracks and port labels
foreach net $channel_nets {
    if {![info exists reach($net)]} { continue }
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    vline m4 $track($net) [expr {$low - 0.3}] [expr {$high + 0.3}] 0.3
}
foreach net $ports {
    set y [tcl::mathfunc::min {*}$reach($net)]
    box [um [expr {$track($net) - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {$track($net) + 0.3}]] [um [expr {$y + 0.3}]]
    label $net FreeSans 0.3um 0 0 0 c metal4
}

select top cell
gds write build/layout/dbg_core_magic.gds
quit -noprompt
