source [file join [file dirname [info script]] primitives pair.tcl]
source [file join [file dirname [info script]] primitives ring.tcl]
source [file join [file dirname [info script]] primitives mirror.tcl]
source [file join [file dirname [info script]] primitives switch.tcl]
source [file join [file dirname [info script]] primitives decap.tcl]

namespace eval vco {
    variable placed
    variable parent ""
}

set kit [guapo::kit_of_technology [magic::tech name]]
guapo::use_kit $kit
source [file join $guapo::root design $kit sizes.tcl]
set out [file join $guapo::root build layout $kit vco]
file delete -force $out
file mkdir $out
set guapo::netlist_dir $out

# ROUTING SIZES
# Every wire above metal1 is as wide as the largest via pad it lands on,
# rounded up to an even count of grid steps so that it centres on the grid.
proc vco::even {value} {
    return [expr {$value + $value % 2}]
}

lassign [guapo::via1_sizes] via1_size via1_end
set via1_pad [expr {$via1_size + 2 * $via1_end}]
set via2_pad [expr {[guapo::rule via2_size] + 2 * [guapo::rule via2_metal_ext]}]
set via3_pad [expr {[guapo::rule via3_size] + 2 * [guapo::rule via3_metal_ext]}]
set wire [vco::even [expr {max($via2_pad, $via3_pad, [guapo::rule m3_width], [guapo::rule m4_width])}]]
set pitch3 [expr {$wire + [guapo::rule m3_space]}]

# Trunks and tracks are as wide as the via pads on them, so that a pad
# leaves no notch beside a trunk.
set trunk_width $wire
set pitch4 [expr {$wire + [guapo::rule m4_space]}]
set clearance [expr {max([guapo::rule diff_space], [guapo::rule nwell_to_ndiff], [guapo::rule m1_space], [guapo::rule m2_space])}]
set block_gap [guapo::grid_units 1.0]

# PLACEMENT
# Offsets of the subcells placed in the current cell, so that their pins
# can be found in its coordinates. A flipped placement mirrors x about the
# offset.
proc vco::place {cell x y {orientation 0}} {
    variable placed
    variable parent
    magic::box 0 0 0 0
    magic::getcell $cell $orientation child 0 0 parent [guapo::microns $x]um [guapo::microns $y]um
    set placed($parent,$cell) [list $x $y $orientation]
}

proc vco::shift {parent cell box} {
    variable placed
    lassign $placed($parent,$cell) dx dy orientation
    lassign $box x0 y0 x1 y1
    if {$orientation eq "h"} {
        return [list [expr {$dx - $x1}] [expr {$y0 + $dy}] [expr {$dx - $x0}] [expr {$y1 + $dy}]]
    }
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc vco::pin {parent cell net} {
    return [shift $parent $cell [guapo::pin_box $cell $net]]
}

# A cell's box, without leaving the cell being drawn.
proc vco::cell_box {cell} {
    variable parent
    set box [guapo::cell_box $cell]
    if {$parent ne ""} {
        magic::load $parent -silent
    }
    return $box
}

# Centred x offset that puts a cell's box about x = 0.
proc vco::centre {box} {
    lassign $box x0 y0 x1 y1
    return [expr {-(($x0 + $x1) / 2)}]
}

# WIRES AND VIAS
# A wire between two points on one axis, WIDTH wide, reaching half its
# width past both ends.
proc vco::wire {layer x0 y0 x1 y1 width} {
    set half [expr {$width / 2}]
    set box [list [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]]
    guapo::paint $layer {*}[least_area $layer $box [expr {$x0 == $x1 ? "y" : "x"}]]
}

# A box grown along AXIS, about its centre, to the least area of its metal.
proc vco::least_area {layer box axis} {
    lassign $box x0 y0 x1 y1
    set key ${layer}_area_min
    set key [string map {metal m} $key]
    if {![guapo::has_fact $key]} {
        return $box
    }
    set area [guapo::area_units [guapo::fact $key]]
    if {$axis eq "x"} {
        set need [expr {int(ceil(double($area) / ($y1 - $y0)))}]
        lassign [guapo::grow $x0 $x1 $need] x0 x1
    } else {
        set need [expr {int(ceil(double($area) / ($x1 - $x0)))}]
        lassign [guapo::grow $y0 $y1 $need] y0 y1
    }
    return [list $x0 $y0 $x1 $y1]
}

# A via centred at (X, Y) with its metals grown around it; returns its box.
proc vco::via {level x y} {
    switch $level {
        1 {
            lassign [guapo::via1_sizes] size end
            set lower metal1
            set upper metal2
            set layer via1
        }
        2 {
            set size [guapo::rule via2_size]
            set end [guapo::rule via2_metal_ext]
            set lower metal2
            set upper metal3
            set layer via2
        }
        3 {
            set size [guapo::rule via3_size]
            set end [guapo::rule via3_metal_ext]
            set lower metal3
            set upper metal4
            set layer via3
        }
    }
    set x0 [expr {$x - $size / 2}]
    set y0 [expr {$y - $size / 2}]
    set x1 [expr {$x0 + $size}]
    set y1 [expr {$y0 + $size}]
    guapo::paint $lower [expr {$x0 - $end}] $y0 [expr {$x1 + $end}] $y1

    # Above via1 the upper metal needs its enclosure on all sides.
    set around [expr {$level == 1 ? 0 : $end}]
    guapo::paint $upper [expr {$x0 - $end}] [expr {$y0 - $around}] [expr {$x1 + $end}] [expr {$y1 + $around}]
    guapo::paint $layer $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# A stack of vias from metal FROM to metal TO at a point, each middle
# metal grown to its least area.
proc vco::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set box [via $level $x $y]
        if {$level > $from} {
            guapo::paint metal$level {*}[least_area metal$level $box x]
        }
    }
}

# A via2 on a metal2 bus at X, its pad flush with the bus edge on SIDE
# (bottom or top), so a pad taller than the bus stands out only away from
# the neighbour on that side.
proc vco::via2_on_bus {bus x side} {
    lassign $bus - b0 - b1
    set size [guapo::rule via2_size]
    set y [expr {$side eq "bottom" ? $b0 + $size / 2 : $b1 - $size / 2}]
    if {$size <= $b1 - $b0} {
        set y [expr {($b0 + $b1) / 2}]
    }
    via 2 $x $y
    return $y
}

# A metal2 bus drawn longer at its own height, out to X.
proc vco::extend_bus {bus x} {
    lassign $bus x0 y0 x1 y1
    set reach [expr {[guapo::rule via2_size] / 2 + [guapo::rule via2_metal_ext]}]
    guapo::paint metal2 [expr {min($x0, $x - $reach)}] $y0 [expr {max($x1, $x + $reach)}] $y1
}

# Centre of a box.
proc vco::middle {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# PRIMITIVE CELLS
set reference_ratio [expr {$::mirror_output_fingers / $::mirror_reference_fingers}]
# The pairs go without end dummies: the pair's dummies share the A
# device's end strips, so they would load OUTN alone and unbalance the
# two outputs of each cell.
pair $kit vco_pair $::pair_w $::pair_l $::pair_fingers -type nmos -common S -dummies 0 -metal1 end
pair $kit vco_diode $::diode_w $::diode_l $::diode_fingers -type pmos -common S -dummies 0
pair $kit vco_cross $::cross_w $::cross_l $::cross_fingers -type pmos -common S -dummies 0
foreach phase {i q} {
    mirror $kit vco_tail_$phase $::mirror_w $::mirror_l $::mirror_reference_fingers -type nmos -ratio $reference_ratio -out_side opposite
}
switch_device $kit vco_injection $::injection_w $::injection_l $::injection_fingers -type $::injection_type
if {[info exists ::inverter_nmos_w]} {
    switch_device $kit vco_inverter_n $::inverter_nmos_w $::inverter_l 1 -type nmos
    switch_device $kit vco_inverter_p $::inverter_pmos_w $::inverter_l 1 -type pmos
}
# The rings and the filler carry almost no current, so their contact rows
# are thinned to single cuts 5 um apart, which spares the extracted netlist
# thousands of resistors. The device rows' own taps and the filler's tap
# rows keep every diffusion within the latch-up distance of a tap contact.
set sparse_cut_pitch 5.0

# The filler is split in two halves, one at each end of the VCO.
if {$::decap_count % 2} {
    error "the filler's device count $::decap_count does not split into two halves"
}
set decap_size [decap_box $kit $::decap_w $::decap_l $::decap_fingers [expr {$::decap_count / 2}]]
decap $kit vco_decap {*}$decap_size -w $::decap_w -l $::decap_l -cut_pitch $sparse_cut_pitch

# RINGS
# Each ring closes at the clearance around what it guards. The pair's ring
# is at least as tall as the band of crossing tracks over it.
set tail_box [vco::cell_box vco_tail_i]
set pair_box [vco::cell_box vco_pair]
set diode_box [vco::cell_box vco_diode]
set cross_box [vco::cell_box vco_cross]
set ring_tap [expr {max([guapo::rule cont_size] + 2 * [guapo::rule tap_encl_cont], [guapo::rule diff_width])}]
# The crossing tracks keep a wide space between them, so that each phase
# node couples little to its neighbours.
set tracks {in qp qn ip}
set track_pitch [vco::even [expr {$wire + [guapo::grid_units 1.0]}]]
set band_height [expr {[llength $tracks] * $track_pitch}]

proc vco::size {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

lassign [vco::size $tail_box] tail_w tail_h
lassign [vco::size $pair_box] pair_w pair_h
lassign [vco::size $diode_box] diode_w diode_h
lassign [vco::size $cross_box] cross_w cross_h

# Trunks of the delay cell, as x offsets from the centre line of its pair
# and loads: OUTN and OUTP outside the widest pair row. The pair and load
# rings clear one more pitch beyond them.
set switch_w [lindex [vco::size [vco::cell_box vco_injection]] 0]
set out_x [expr {max([vco::even [expr {max($pair_w, $diode_w, $cross_w) / 2}]] + $pitch3, \
    [vco::even [expr {$pitch3 / 2 + $switch_w}]] + 2 * $pitch3)}]
set margin_x [expr {$out_x + $pitch3}]

# The tail ring leaves half a micron more above the mirror, whose output
# bus runs along the ring's top side, to keep the tail node off VSS.
set tail_headroom [guapo::grid_units 0.5]
set ring_tail_w [expr {$tail_w + 2 * $clearance}]
set ring_tail_h [expr {$tail_h + 2 * $clearance + $tail_headroom}]
set ring_pair_w [expr {max($pair_w, 2 * $margin_x + $wire) + 2 * $clearance}]
set ring_pair_h [expr {max($pair_h, $band_height) + 2 * $clearance}]
set ring_load_w [expr {max($diode_w, $cross_w, 2 * $margin_x + $wire) + 2 * $clearance}]
set ring_load_h [expr {$diode_h + $cross_h + $block_gap + 2 * $clearance}]
ring $kit vco_ring_tail substrate [guapo::microns $ring_tail_w] [guapo::microns $ring_tail_h] -cut_pitch $sparse_cut_pitch
ring $kit vco_ring_pair substrate [guapo::microns $ring_pair_w] [guapo::microns $ring_pair_h] -cut_pitch $sparse_cut_pitch
ring $kit vco_ring_load nwell [guapo::microns $ring_load_w] [guapo::microns $ring_load_h] -cut_pitch $sparse_cut_pitch
set column_half [expr {max($ring_pair_w, $ring_load_w) / 2}]

# DELAY CELL
# From the bottom: the tail mirror in its substrate ring, and over its
# right end a column of the input pair in its own ring and the two load
# pairs in an n-well ring. The cell's x origin is the column's centre line.
# Both cells are drawn alike; the top level flips the Q cell, so that the
# two columns stand side by side in the middle of the VCO.
proc vco::side_of_ring {ring side} {
    lassign [ring_metal $ring] bottom top left right
    return [set $side]
}

# A via1 on a ring's side, with the side's metal1 widened to the via's pad
# along its whole length, so that the pad leaves no notch.
proc vco::ring_via {parent ring side x y} {
    set pad [via 1 $x $y]
    lassign [shift $parent $ring [side_of_ring $ring $side]] x0 y0 x1 y1
    lassign [guapo::via1_sizes] - end
    guapo::paint metal1 [expr {[lindex $pad 0] - $end}] $y0 [expr {[lindex $pad 2] + $end}] $y1
}

proc vco::delay_cell {name tail} {
    global ring_tap clearance block_gap wire pitch3 pitch4 out_x tracks
    global tail_box pair_box diode_box cross_box
    global ring_tail_w ring_tail_h ring_pair_w ring_pair_h ring_load_w ring_load_h
    global column_half track_pitch trunk_width
    guapo::new_cell $name {}
    set vco::parent $name

    # TAIL BLOCK
    lassign $tail_box x0 y0 x1 y1
    set tail_dx [expr {$column_half - $clearance - $x1}]
    set tail_dy [expr {$ring_tap + $clearance - $y0}]
    place $tail $tail_dx $tail_dy
    set ring_x [expr {$tail_dx + $x0 - $clearance}]
    set ring_y [expr {$tail_dy + $y0 - $clearance}]
    place vco_ring_tail $ring_x $ring_y
    set tail_top [expr {$ring_y + $ring_tail_h + $ring_tap}]

    # PAIR BLOCK
    set ring_y [expr {$tail_top + $block_gap + $ring_tap}]
    set ring_x [expr {-$ring_pair_w / 2}]
    place vco_ring_pair $ring_x $ring_y
    lassign $pair_box x0 y0 x1 y1
    set pair_dx [expr {-(($x0 + $x1) / 2)}]
    set pair_dy [expr {$ring_y + ($ring_pair_h - ($y1 - $y0)) / 2 - $y0}]
    place vco_pair $pair_dx $pair_dy
    set pair_top [expr {$ring_y + $ring_pair_h + $ring_tap}]

    # LOAD BLOCK
    set ring_y [expr {$pair_top + $block_gap + [guapo::rule nwell_encl_ntap] + $ring_tap}]
    set ring_x [expr {-$ring_load_w / 2}]
    place vco_ring_load $ring_x $ring_y
    lassign $cross_box x0 y0 x1 y1
    set cross_dx [expr {-(($x0 + $x1) / 2)}]
    set cross_dy [expr {$ring_y + $clearance - $y0}]
    place vco_cross $cross_dx $cross_dy
    set cross_top [expr {$cross_dy + $y1}]
    lassign $diode_box x0 y0 x1 y1
    set diode_dx [expr {-(($x0 + $x1) / 2)}]
    set diode_dy [expr {$cross_top + $block_gap - $y0}]
    place vco_diode $diode_dx $diode_dy

    # POWER INSIDE THE RINGS
    # Each block's body taps and supply bus reach the sides of its ring.
    foreach {cell ring bus} {vco_pair vco_ring_pair {} vco_cross vco_ring_load S vco_diode vco_ring_load S} {
        lassign [side_of_ring $ring left] lx0 - lx1 -
        lassign [side_of_ring $ring right] rx0 - rx1 -
        lassign [shift $name $ring [list $lx0 0 $lx1 0]] lx0 - lx1 -
        lassign [shift $name $ring [list $rx0 0 $rx1 0]] rx0 - rx1 -
        lassign [pin $name $cell B] bx0 by0 bx1 by1
        guapo::paint metal1 $lx0 $by0 $bx1 $by1
        set right_tap [shift $name $cell [lindex [tap_boxes $cell] 1]]
        lassign $right_tap tx0 ty0 tx1 ty1
        guapo::paint metal1 $tx0 $ty0 $rx1 $ty1
        if {$bus ne ""} {
            lassign [pin $name $cell $bus] sx0 sy0 sx1 sy1
            lassign [middle [list $lx0 $sy0 $lx1 $sy1]] vx vy
            guapo::paint metal2 $vx $sy0 $sx1 $sy1
            ring_via $name $ring left $vx $vy
        }
    }
    lassign [side_of_ring vco_ring_tail left] lx0 - lx1 -
    lassign [side_of_ring vco_ring_tail right] rx0 - rx1 -
    lassign [shift $name vco_ring_tail [list $lx0 0 $lx1 0]] lx0 - lx1 -
    lassign [shift $name vco_ring_tail [list $rx0 0 $rx1 0]] rx0 - rx1 -
    lassign [pin $name $tail B] bx0 by0 bx1 by1
    guapo::paint metal1 $lx0 $by0 $bx1 $by1
    lassign [shift $name $tail [lindex [tap_boxes $tail] 1]] tx0 ty0 tx1 ty1
    guapo::paint metal1 $tx0 $ty0 $rx1 $ty1
    lassign [pin $name $tail S] sx0 sy0 sx1 sy1
    set left_x [lindex [middle [list $lx0 0 $lx1 0]] 0]
    set right_x [lindex [middle [list $rx0 0 $rx1 0]] 0]
    set sy [lindex [middle [list 0 $sy0 0 $sy1]] 1]
    guapo::paint metal2 $left_x $sy0 $right_x $sy1
    ring_via $name vco_ring_tail left $left_x $sy
    ring_via $name vco_ring_tail right $right_x $sy

    # The two substrate rings meet through metal1 straps at the pair
    # ring's sides.
    foreach side {left right} {
        lassign [shift $name vco_ring_pair [side_of_ring vco_ring_pair $side]] x0 y0 x1 y1
        lassign [shift $name vco_ring_tail [side_of_ring vco_ring_tail top]] - ty0 - ty1
        guapo::paint metal1 $x0 $ty0 $x1 $y0
    }

    # OUTPUT TRUNKS
    # OUTN runs at +out_x and OUTP at -out_x. Each pair's A bus reaches
    # right and its B bus left, so no via lands beside another bus.
    set trunk(OUTN) {}
    set trunk(OUTP) {}
    foreach cell {vco_pair vco_cross vco_diode} {
        set da [pin $name $cell DA]
        set db [pin $name $cell DB]
        extend_bus $da $out_x
        lappend trunk(OUTN) [via2_on_bus $da $out_x bottom]
        extend_bus $db [expr {-$out_x}]
        lappend trunk(OUTP) [via2_on_bus $db [expr {-$out_x}] top]
    }

    # Load gates: the diode's A gate and the cross pair's B gate are OUTN.
    foreach {cell gate net} {vco_diode GA OUTN vco_diode GB OUTP vco_cross GA OUTP vco_cross GB OUTN} {
        lassign [middle [pin $name $cell $gate]] px py
        via 1 $px $py
        set x [expr {$net eq "OUTN" ? $out_x : -$out_x}]
        wire metal2 $px $py $x $py [expr {[guapo::rule via2_size]}]
        via 2 $x $py
        lappend trunk($net) $py
    }

    # TAIL NODE
    # One trunk, left of the lower input gate's stack, falls from the
    # pair's source bus below its row to the mirror's output bus, which
    # lies alone on the mirror's top side. The pair's source strips join
    # its two source buses.
    set pair_s [pin $name vco_pair S]
    lassign $pair_s sx0 sy0 sx1 sy1
    set pair_row_y [expr {([lindex [middle [pin $name vco_pair GA]] 1] + [lindex [middle [pin $name vco_pair GB]] 1]) / 2}]
    set below_s [list $sx0 [expr {2 * $pair_row_y - $sy1}] $sx1 [expr {2 * $pair_row_y - $sy0}]]
    set mirror_out [pin $name $tail OUT]
    set x [expr {-2 * $pitch3}]
    set y_top [via2_on_bus $below_s $x bottom]
    set y_bottom [via2_on_bus $mirror_out $x bottom]
    wire metal3 $x $y_bottom $x $y_top $trunk_width

    # BIAS
    lassign [middle [pin $name $tail REF]] rx ry
    stack $rx $ry 1 3

    # INPUT PADS AND TRACKS
    # The band of crossing tracks is centred on the pair's row. The input
    # gates rise or fall straight to their track on the centre line.
    set band_bottom [expr {$pair_row_y - [llength $tracks] * $track_pitch / 2}]
    set track_y {}
    foreach track $tracks {
        lappend track_y [expr {$band_bottom + $track_pitch / 2 + [llength $track_y] * $track_pitch}]
    }
    foreach {gate} {GA GB} {
        lassign [middle [pin $name vco_pair $gate]] px py
        stack $px $py 1 3
    }

    # Trunks run from the lowest via they serve to the cell's top edge,
    # where the top level takes them on to the pins.
    set load_ring [shift $name vco_ring_load [list 0 0 $ring_load_w $ring_load_h]]
    set cell_top [expr {[lindex $load_ring 3] + $ring_tap}]
    foreach net {OUTN OUTP} x [list $out_x [expr {-$out_x}]] {
        set ys [concat $trunk($net) $track_y]
        wire metal3 $x [tcl::mathfunc::min {*}$ys] $x $cell_top $trunk_width
    }
    set tail_ring [shift $name vco_ring_tail [list 0 0 $ring_tail_w $ring_tail_h]]
    return [dict create track_y $track_y bias [list $rx $ry] top $cell_top \
        tail_left [expr {[lindex $tail_ring 0] - $ring_tap}] tail_top $tail_top \
        inp [middle [pin $name vco_pair GA]] inn [middle [pin $name vco_pair GB]] \
        vdd_left [shift $name vco_ring_load [side_of_ring vco_ring_load left]] \
        vdd_right [shift $name vco_ring_load [side_of_ring vco_ring_load right]] \
        vdd_top [shift $name vco_ring_load [side_of_ring vco_ring_load top]]]
}

# Metal1 boxes of a row cell's two end taps, as the row drew them.
proc vco::tap_boxes {cell} {
    return $::guapo::tap_boxes($cell)
}

foreach phase {i q} {
    set cell($phase) [vco::delay_cell vco_cell_$phase vco_tail_$phase]
}

# TOP LEVEL
# The two delay cells stand with their columns side by side about the
# centre line, Q as the mirror image of I, and their tails reaching out to
# both sides. A filler half sits at each end. Above each column a row holds
# its two switches: the injection pass devices over I and the Q dummies
# over Q. The phase pins, the injection pins and INJENB leave at the top
# edge, VSS and IBIAS at the bottom.
set ports {VDD VSS IBIAS INJENB INJP INJN INJDP INJDN IP IN QP QN}
guapo::new_cell vco $ports
set vco::parent vco
set injection_box [vco::cell_box vco_injection]
lassign [vco::size $injection_box] switch_w switch_h
lassign [lmap value $decap_size {guapo::grid_units $value}] decap_w decap_h
set edge [expr {2 * $pitch3}]
set x_i [expr {$edge + $decap_w + $block_gap - [dict get $cell(i) tail_left]}]
# The load rings' n-wells keep the n-well spacing across the middle.
set middle_gap [vco::even [expr {max($block_gap, [guapo::rule nwell_space] + 2 * [guapo::rule nwell_encl_ntap] + 2 * $clearance)}]]
set centre [expr {$x_i + $column_half + $ring_tap + $middle_gap / 2}]
set x_q [expr {2 * $centre - $x_i}]
set width [expr {2 * $centre}]
set y_cells [expr {$wire + $pitch3}]
vco::place vco_cell_i $x_i $y_cells
vco::place vco_cell_q $x_q $y_cells h

# Top-level x of a point given in cell I's frame, on side i or q.
proc vco::side_x {side x} {
    global centre
    return [expr {$side eq "i" ? $x : 2 * $centre - $x}]
}

# HEIGHTS
set cell_top [expr {$y_cells + [dict get $cell(i) top]}]
set row_y [expr {$cell_top + $block_gap}]
set row_top [expr {$row_y + $switch_h}]
set enable_y [expr {$row_top + $pitch4}]
set vss_line_y [expr {$enable_y + $pitch4}]
set vdd_bottom [expr {$vss_line_y + $pitch4}]
set top [expr {$vdd_bottom + $wire}]
set vss_top [expr {$y_cells + $ring_tap}]
set half [expr {$wire / 2}]

# RAILS
guapo::paint metal1 0 0 $width $vss_top
guapo::pin VSS metal1 0 0 $width $vss_top
guapo::paint metal1 0 $vdd_bottom $width $top
guapo::pin VDD metal1 0 $vdd_bottom $width $top
foreach phase {i q} {
    foreach ring_side {vdd_left vdd_right} {
        lassign [dict get $cell($phase) $ring_side] x0 y0 x1 y1
        set a [vco::side_x $phase [expr {$x_i + $x0}]]
        set b [vco::side_x $phase [expr {$x_i + $x1}]]
        guapo::paint metal1 [expr {min($a, $b)}] [expr {$y1 + $y_cells}] [expr {max($a, $b)}] $vdd_bottom
    }
}

# FILLER
# Each half hangs from the VDD rail, and its VSS rail reaches the bottom
# rail through a metal1 plate under it.
set filler_y [expr {$vdd_bottom + $wire - $decap_h}]
if {$filler_y < $vss_top + $block_gap} {
    error "the filler halves are taller than the VCO"
}
vco::place vco_decap $edge $filler_y
vco::place vco_decap [expr {$width - $edge}] $filler_y h
foreach x0 [list $edge [expr {$width - $edge - $decap_w}]] {
    guapo::paint metal1 $x0 [expr {$vss_top - 1}] [expr {$x0 + $decap_w}] [expr {$filler_y + 1}]
}

# CROSSING TRACKS
# Each output trunk meets its own track, and each input pad rises or falls
# on metal3 to the track it takes.
set track_y [lmap y [dict get $cell(i) track_y] {expr {$y + $y_cells}}]
foreach {phase pad track} {i inp qn i inn qp q inp ip q inn in} {
    lassign [dict get $cell($phase) $pad] px py
    set x [vco::side_x $phase [expr {$x_i + $px}]]
    set ty [lindex $track_y [lsearch -exact $tracks $track]]
    vco::wire metal3 $x [expr {$py + $y_cells}] $x $ty $trunk_width
    vco::via 3 $x $ty
    set input($track) $x
}
foreach {phase sign track} {i -1 ip i 1 in q -1 qp q 1 qn} {
    set x [vco::side_x $phase [expr {$x_i + $sign * $out_x}]]
    set ty [lindex $track_y [lsearch -exact $tracks $track]]
    vco::via 3 $x $ty
    vco::wire metal4 $x $ty $input($track) $ty $trunk_width

    # trunk on to its pin at the top edge
    vco::wire metal3 $x $cell_top $x [expr {$top - $half}] $trunk_width
    guapo::pin [string toupper $track] metal3 [expr {$x - $half}] [expr {$top - $wire}] [expr {$x + $half}] $top
    set trunk($track) $x
}

# BIAS
# Both tails' references fall to one metal2 line along the bottom edge.
set bias_y $half
set bias_x {}
foreach phase {i q} {
    lassign [dict get $cell($phase) bias] bx by
    set x [vco::side_x $phase [expr {$x_i + $bx}]]
    vco::wire metal3 $x [expr {$by + $y_cells}] $x $bias_y $trunk_width
    vco::via 2 $x $bias_y
    lappend bias_x $x
}
lassign $bias_x x0 x1
vco::wire metal2 $x0 $bias_y $x1 $bias_y $wire
guapo::pin IBIAS metal2 [expr {$centre - $half}] 0 [expr {$centre + $half}] $wire

# SWITCH ROWS
# Over each column the switch of the P output sits left of the centre
# line and that of the N output right of it, as mirror images. A switch's
# source reaches its output trunk, its drain a riser to its pin next to the
# centre line, its gate a riser to the enable line, and its body its supply.
lassign [vco::middle [guapo::pin_box vco_injection G]] gate_local -
set gate_target [vco::even [expr {($out_x + $pitch3 / 2) / 2}]]
set switch_dx [expr {$x_i - $gate_target - $gate_local}]
set switch_dy [expr {$row_y - [lindex $injection_box 1]}]
set vss_points {}
set enable_points {}
foreach {phase track drain} {i ip INJP i in INJN q qp INJDP q qn INJDN} {
    set mirrored [expr {$track in {in qn}}]
    set x [expr {$mirrored ? 2 * $x_i - $switch_dx : $switch_dx}]
    set orientation [expr {$mirrored ? "h" : 0}]
    if {$phase eq "q"} {
        set x [expr {2 * $centre - $x}]
        set orientation [expr {$orientation eq "h" ? 0 : "h"}]
    }
    set name vco_injection
    vco::place $name $x $switch_dy $orientation

    # source to the trunk
    set source [vco::pin vco $name S]
    vco::extend_bus $source $trunk($track)
    vco::via2_on_bus $source $trunk($track) top

    # drain to its pin
    set sign [expr {$mirrored ? 1 : -1}]
    set riser [vco::side_x $phase [expr {$x_i + $sign * $pitch3 / 2}]]
    set drain_bus [vco::pin vco $name D]
    vco::extend_bus $drain_bus $riser
    set dy [vco::via2_on_bus $drain_bus $riser bottom]
    vco::wire metal3 $riser $dy $riser [expr {$top - $half}] $wire
    guapo::pin $drain metal3 [expr {$riser - $half}] [expr {$top - $wire}] [expr {$riser + $half}] $top

    # gate to the enable line
    lassign [vco::middle [vco::pin vco $name G]] gx gy
    vco::stack $gx $gy 1 3
    vco::wire metal3 $gx $gy $gx $enable_y $wire
    vco::via 3 $gx $enable_y
    lappend enable_points $gx

    # body to its supply
    set taps [vco::pin vco $name B]
    lassign [vco::middle $taps] bx by
    if {$::injection_type eq "nmos"} {
        vco::stack $bx $by 1 3
        vco::wire metal3 $bx $by $bx $vss_line_y $wire
        vco::via 3 $bx $vss_line_y
        lappend vss_points $bx
    } else {
        lassign $taps tx0 ty0 tx1 ty1
        guapo::paint metal1 $tx0 $ty1 $tx1 $vdd_bottom
    }
}

# ENABLE
# SKY130 gates its NMOS pass devices from an inverter of INJENB, which
# stands left of cell I's column over the tail. SG13G2 takes INJENB itself
# on the enable line.
set enable_x0 [tcl::mathfunc::min {*}$enable_points]
set enable_x1 [tcl::mathfunc::max {*}$enable_points]
if {[info exists ::inverter_nmos_w]} {
    set nmos_box [vco::cell_box vco_inverter_n]
    set pmos_box [vco::cell_box vco_inverter_p]
    lassign [vco::middle [guapo::pin_box vco_inverter_n G]] gate_n -
    lassign [vco::middle [guapo::pin_box vco_inverter_p G]] gate_p -
    set row_left [expr {$x_i - $column_half - $ring_tap}]
    set gate_x [expr {$row_left - $block_gap - [vco::even [expr {max([lindex $nmos_box 2], [lindex $pmos_box 2])}]] - 2 * $pitch3}]
    set n_dy [expr {$y_cells + [dict get $cell(i) tail_top] + $block_gap - [lindex $nmos_box 1]}]
    set p_dy [expr {$n_dy + [lindex $nmos_box 3] + $block_gap - [lindex $pmos_box 1]}]
    vco::place vco_inverter_n [expr {$gate_x - $gate_n}] $n_dy
    vco::place vco_inverter_p [expr {$gate_x - $gate_p}] $p_dy
    set enable_x0 [expr {min($enable_x0, $gate_x + $pitch3)}]
    set gate_ys {}
    foreach inverter {vco_inverter_n vco_inverter_p} supply {vss vdd} {

        # output to the enable line, one pitch right of the gate
        set output_x [expr {$gate_x + $pitch3}]
        set drain [vco::pin vco $inverter D]
        vco::extend_bus $drain $output_x
        set dy [vco::via2_on_bus $drain $output_x bottom]
        lappend output_ys $dy

        # source and body to the supply, one pitch left of the gate
        set supply_x [expr {$gate_x - ($supply eq "vss" ? 2 : 1) * $pitch3}]
        set source [vco::pin vco $inverter S]
        vco::extend_bus $source $supply_x
        set sy [vco::via2_on_bus $source $supply_x top]
        set taps [vco::pin vco $inverter B]
        lassign [vco::middle $taps] bx by
        lassign $taps tx0 ty0 tx1 ty1
        guapo::paint metal1 [expr {min($tx0, $supply_x - $half)}] [expr {$by - $half}] $tx1 [expr {$by + $half}]
        vco::stack $supply_x $by 1 3
        lappend supply_ys($supply) $sy $by
        set supply_riser($supply) $supply_x

        # gate
        lassign [vco::middle [vco::pin vco $inverter G]] gx gy
        vco::stack $gx $gy 1 3
        lappend gate_ys $gy
    }
    vco::wire metal3 $output_x [tcl::mathfunc::min {*}$output_ys] $output_x $enable_y $trunk_width
    vco::via 3 $output_x $enable_y
    set x $supply_riser(vss)
    vco::wire metal3 $x [tcl::mathfunc::min {*}$supply_ys(vss)] $x $vss_line_y $trunk_width
    vco::via 3 $x $vss_line_y
    lappend vss_points $x
    set x $supply_riser(vdd)
    vco::wire metal3 $x [tcl::mathfunc::min {*}$supply_ys(vdd)] $x [expr {$vdd_bottom + $half}] $trunk_width
    vco::stack $x [expr {$vdd_bottom + $half}] 1 3
    vco::wire metal3 $gate_x [tcl::mathfunc::min {*}$gate_ys] $gate_x [expr {$top - $half}] $trunk_width
    guapo::pin INJENB metal3 [expr {$gate_x - $half}] [expr {$top - $wire}] [expr {$gate_x + $half}] $top
} else {
    set x [expr {$enable_x0 - $pitch3}]
    set enable_x0 $x
    vco::via 3 $x $enable_y
    vco::wire metal3 $x $enable_y $x [expr {$top - $half}] $trunk_width
    guapo::pin INJENB metal3 [expr {$x - $half}] [expr {$top - $wire}] [expr {$x + $half}] $top
}
vco::wire metal4 $enable_x0 $enable_y $enable_x1 $enable_y $trunk_width

# VSS LINE
# Bodies and sources at the top that need VSS reach a metal4 line, which
# metal3 spines at both ends of the VCO take down to the bottom rail.
if {[llength $vss_points]} {
    set spines [list $pitch3 [expr {$width - $pitch3}]]
    vco::wire metal4 [lindex $spines 0] $vss_line_y [lindex $spines 1] $vss_line_y $trunk_width
    foreach x $spines {
        vco::via 3 $x $vss_line_y
        vco::wire metal3 $x [expr {$vss_top - $half}] $x $vss_line_y $trunk_width
        vco::stack $x [expr {$vss_top - $half}] 1 3
    }
}

# OUTPUT
magic::load vco
magic::select top cell
magic::save [file join $out vco]
foreach drawn [magic::cellname list allcells] {
    if {$drawn ne "(UNNAMED)"} {
        magic::load $drawn -silent
        magic::save [file join $out $drawn]
    }
}
magic::load vco
magic::gds write [file join $out vco.gds]
set done [open [file join $out done.txt] w]
puts $done vco
close $done
quit -noprompt
