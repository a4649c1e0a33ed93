source [file join [file dirname [info script]] common.tcl]

# One row of fingers in the current cell, in grid units. GATES lists each
# finger as a device name, X for a dummy, or | for a break in the
# diffusion. STRIPS holds the net of every contact strip, island by
# island, so an island of n fingers has n + 1 strips. Real gates hang from
# a poly bar above the row on GATE_NET, or from the mirrored bar below the
# row for the devices in -below_gates. Both bars span every real gate, so
# they are alike. Strips of a net in BUSES reach that net's metal2 bus above
# the row (the first bus is the nearest), strips of a net in -below_buses
# the mirrored bus below it, and strips of GATE_NET rise to the metal1 bar
# above the row, or fall to the one below it when every gate hangs there.
# With -strap each a contact sits over every gate of the bar, under a
# metal1 bar; with -strap centre one contact sits at the bar's centre.
# -columns gives the contact columns of each strip (one each by default).
# Returns a dict with the row's end, the dummies' x, the bus boxes, the
# metal1 bars and the lowest edge of each layer drawn under the row.
proc guapo::device_row {type width length gates strips buses gate_net args} {
    set option [guapo::options {below_buses {} below_gates {} strap each columns {} metal1 full} $args]
    set below_buses [dict get $option below_buses]
    set below_gates [dict get $option below_gates]
    set strap [dict get $option strap]
    if {$strap ni {each centre}} {
        error "strap must be each or centre, got '$strap'"
    }
    set metal1 [dict get $option metal1]
    if {$metal1 ni {full end}} {
        error "metal1 must be full or end, got '$metal1'"
    }
    set plan [guapo::row_plan $width $length $gates $strips [dict get $option columns]]
    dict with plan {}
    foreach net $strips {
        if {$net ni $buses && $net ni $below_buses && $net ne $gate_net} {
            error "strip net $net has neither a bus nor the gate bar"
        }
    }

    # RULES
    set cont [guapo::rule cont_size]
    set diff_encl [guapo::rule diff_encl_cont]
    set m1_space [guapo::rule m1_space]
    set m1_end [guapo::rule m1_encl_cont_end]
    set m2_space [guapo::rule m2_space]
    set endcap [guapo::rule poly_endcap]
    set poly_encl [guapo::rule poly_encl_cont]
    lassign [guapo::via1_sizes] via_drawn via_end
    set bus [expr {max($via_drawn, [guapo::rule m2_width])}]
    set pad [guapo::metal1_pad_extension]

    # Y PLACEMENT
    # The side below the row is the mirror image of the side above it about
    # the row's centre line, placed for its own bus count.
    foreach side {above below} nets [list $buses $below_buses] {
        set y [expr {$width + $m2_space}]
        set slots {}
        foreach net $nets {
            lappend slots [list $y [expr {$y + $bus}]]
            set y [expr {$y + $bus + $m2_space}]
        }
        set top [expr {[llength $nets] ? [lindex $slots end 1] : $width}]
        set cont_y0 [expr {$top + $via_end + $m1_space + $pad}]
        if {$side eq "above"} {
            set bus_y(above) $slots
            set gate_cont_y0(above) $cont_y0
        } else {
            set bus_y(below) [lmap slot $slots {list [expr {$width - [lindex $slot 1]}] [expr {$width - [lindex $slot 0]}]}]
            set gate_cont_y0(below) [expr {$width - $cont_y0 - $cont}]
        }
        set bar_y($side) [list [expr {$gate_cont_y0($side) - $poly_encl}] [expr {$gate_cont_y0($side) + $cont + $poly_encl}]]
        set m1_bar_y($side) [list [expr {$gate_cont_y0($side) - $pad}] [expr {$gate_cont_y0($side) + $cont + $pad}]]
    }

    # DIFFUSION AND GATES
    if {$type eq "nmos"} {
        set diff ndiff
        set contact ndiff_contact
    } else {
        set diff pdiff
        set contact pdiff_contact
    }
    foreach extent $diffusion {
        lassign $extent x0 x1
        guapo::paint $diff $x0 0 $x1 $width
    }
    set real(above) {}
    set real(below) {}
    for {set k 0} {$k < $gate_count} {incr k} {
        set x0 [dict get $gate_x $k]
        set x1 [expr {$x0 + $length}]
        set device [dict get $gate_of $k]
        if {$device eq "X"} {
            guapo::paint poly $x0 [expr {-$endcap}] $x1 [expr {$width + $endcap}]
        } elseif {$device in $below_gates} {
            guapo::paint poly $x0 [lindex $bar_y(below) 0] $x1 [expr {$width + $endcap}]
            lappend real(below) $k
        } else {
            guapo::paint poly $x0 [expr {-$endcap}] $x1 [lindex $bar_y(above) 1]
            lappend real(above) $k
        }
    }
    if {[llength $real(above)] + [llength $real(below)] == 0} {
        error "row has no real gate: $gates"
    }

    # CONTACTS
    # With -metal1 end on a kit with local interconnect, the local
    # interconnect carries each strip out of the row to its buses, where a
    # local via sits under each via1, and metal1 is only a pad there. A
    # strip of the gate net keeps a metal1 stub from the end of its contact
    # column to the bar. Metal1 beside metal1 of the other net over the
    # whole finger is most of a row's coupling.
    set bar_side [expr {[llength $real(above)] ? "above" : "below"}]
    set strip_ends {}
    foreach net $strips {
        set up [expr {$net in $buses || ($net eq $gate_net && $bar_side eq "above")}]
        set down [expr {$net in $below_buses || ($net eq $gate_net && $bar_side eq "below")}]
        if {$metal1 eq "full" || ![guapo::has_layer local]} {
            lappend strip_ends {}
        } else {
            lappend strip_ends [concat [expr {$up ? "above" : ""}] [expr {$down ? "below" : ""}]]
        }
    }
    set extend [expr {[guapo::has_layer local] ? [guapo::rule local_encl_cont_end] : 0}]
    set strip_local_y0 [expr {$diff_encl - $extend}]
    foreach net $strips {x0 x1} [dict get $plan cont_x] ends $strip_ends {
        set y0 $diff_encl
        set y1 [expr {$width - $diff_encl}]
        if {[llength $ends] == 0} {
            guapo::contact_stack $contact $x0 $y0 $x1 $y1
            continue
        }
        guapo::paint $contact $x0 $y0 $x1 $y1
        set local_y0 [expr {$y0 - $extend}]
        set local_y1 [expr {$y1 + $extend}]
        foreach end $ends {
            set via_y0 [guapo::strip_via_y $net $end $buses $below_buses [array get bus_y] $y0 $y1]
            guapo::paint local_via $x0 $via_y0 $x1 [expr {$via_y0 + $cont}]
            set local_y0 [expr {min($local_y0, $via_y0 - $extend)}]
            set local_y1 [expr {max($local_y1, $via_y0 + $cont + $extend)}]
        }
        guapo::paint local $x0 $local_y0 $x1 $local_y1
        set strip_local_y0 [expr {min($strip_local_y0, $local_y0)}]
    }
    set all_real [lsort -integer [concat $real(above) $real(below)]]
    set bar_x0 [dict get $gate_x [lindex $all_real 0]]
    set bar_x1 [expr {[dict get $gate_x [lindex $all_real end]] + $length}]

    # GATE BARS
    set floor_poly [expr {-$endcap}]
    set floor_pcont {}
    set floor_local {}
    set floor_metal1 {}
    foreach side {above below} {
        set m1_bar($side) {}
        if {[llength $real($side)] == 0} {
            continue
        }
        lassign $bar_y($side) y0 y1
        guapo::paint poly $bar_x0 $y0 $bar_x1 $y1
        set cy0 $gate_cont_y0($side)
        if {$strap eq "centre"} {
            set cx0 [expr {($row_end - $cont) / 2}]
            set pads [guapo::poly_contact $cx0 $cy0]
            set first_x $cx0
            set last_x [expr {$cx0 + $cont}]
        } else {
            set pads {}
            foreach k $real($side) {
                set cx0 [expr {[dict get $gate_x $k] + ($length - $cont) / 2}]
                lappend pads {*}[guapo::poly_contact $cx0 $cy0]
            }
            set first_x [expr {[dict get $gate_x [lindex $real($side) 0]] + ($length - $cont) / 2}]
            set last_x [expr {[dict get $gate_x [lindex $real($side) end]] + ($length + $cont) / 2}]
        }

        # Short gates put the contacts' local interconnect closer than its
        # spacing, so one strip covers them all.
        set local_box {}
        if {[guapo::has_layer local]} {
            set extend [guapo::rule local_encl_cont_end]
            set side_encl [guapo::rule diff_encl_cont]
            set local_box [list [expr {$first_x - $extend}] [expr {$cy0 - $side_encl}] [expr {$last_x + $extend}] [expr {$cy0 + $cont + $side_encl}]]
            guapo::paint local {*}$local_box
        }
        set pad_x0 [tcl::mathfunc::min {*}[lmap {left bottom right top} $pads {set left}]]
        set pad_x1 [tcl::mathfunc::max {*}[lmap {left bottom right top} $pads {set right}]]
        lassign $m1_bar_y($side) y0 y1
        set m1_bar($side) [list $pad_x0 $y0 $pad_x1 $y1]
        if {$side eq "below"} {
            set floor_poly [expr {min($floor_poly, [lindex $bar_y(below) 0], $cy0 - $poly_encl)}]
            set floor_pcont $cy0
            set floor_metal1 $y0
            if {[llength $local_box]} {
                set floor_local [lindex $local_box 1]
            }
        }
    }

    # STRIPS
    set strip_y0 [expr {$diff_encl - $m1_end}]
    set strip_y1 [expr {$width - $diff_encl + $m1_end}]
    foreach net [concat $buses $below_buses] {
        set span($net) {}
    }
    foreach net $strips {x0 x1} [dict get $plan m1_x] ends $strip_ends {
        set y0 $strip_y0
        set y1 $strip_y1
        if {$net eq $gate_net} {
            if {$bar_side eq "above"} {
                set y1 [lindex $m1_bar_y(above) 1]
            } else {
                set y0 [lindex $m1_bar_y(below) 0]
            }
            lset m1_bar($bar_side) 0 [expr {min([lindex $m1_bar($bar_side) 0], $x0)}]
            lset m1_bar($bar_side) 2 [expr {max([lindex $m1_bar($bar_side) 2], $x1)}]
        }
        set index [lsearch -exact $buses $net]
        if {$index >= 0} {
            lassign [lindex $bus_y(above) $index] b0 b1
            guapo::via1_at $x0 $b0 $x1 $b1
            set y1 [expr {$b1 + $via_end}]
            lappend span($net) $x0 $x1
        }
        set index [lsearch -exact $below_buses $net]
        if {$index >= 0} {
            lassign [lindex $bus_y(below) $index] b0 b1
            guapo::via1_at $x0 $b0 $x1 $b1
            set y0 [expr {$b0 - $via_end}]
            lappend span($net) $x0 $x1
        }
        if {[llength $ends] == 0} {
            guapo::paint metal1 $x0 $y0 $x1 $y1
        }

        # metal1 pads over the local vias, grown to the least area
        set m1_length [expr {int(ceil(double([guapo::area_units [guapo::fact m1_area_min]]) / ($x1 - $x0)))}]
        foreach end $ends {
            set via_y0 [guapo::strip_via_y $net $end $buses $below_buses [array get bus_y] \
                $diff_encl [expr {$width - $diff_encl}]]
            if {$end eq "above"} {
                set pad_y0 [expr {min($via_y0 - $m1_end, $y1 - $m1_length)}]
                guapo::paint metal1 $x0 $pad_y0 $x1 $y1
            } else {
                set pad_y1 [expr {max($via_y0 + $cont + $m1_end, $y0 + $m1_length)}]
                guapo::paint metal1 $x0 $y0 $x1 $pad_y1
            }
        }
        set floor_metal1 [expr {$floor_metal1 eq "" ? $y0 : min($floor_metal1, $y0)}]
    }
    foreach side {above below} {
        if {[llength $m1_bar($side)]} {
            guapo::paint metal1 {*}$m1_bar($side)
        }
    }
    if {[guapo::has_layer local]} {
        set floor_local [expr {$floor_local eq "" ? $strip_local_y0 : min($floor_local, $strip_local_y0)}]
    }

    # BUSES
    set bus_length_min [expr {int(ceil(double([guapo::area_units [guapo::fact m2_area_min]]) / $bus))}]
    foreach side {above below} nets [list $buses $below_buses] {
        set boxes {}
        foreach net $nets box $bus_y($side) {
            if {[llength $span($net)] == 0} {
                error "bus $net has no strip"
            }
            set left [expr {[tcl::mathfunc::min {*}$span($net)] - $via_end}]
            set right [expr {[tcl::mathfunc::max {*}$span($net)] + $via_end}]
            lassign [guapo::grow $left $right $bus_length_min] left right
            lassign $box b0 b1
            guapo::paint metal2 $left $b0 $right $b1
            dict set boxes $net [list $left $b0 $right $b1]
        }
        set bus_boxes($side) $boxes
    }

    set dummies {}
    for {set k 0} {$k < $gate_count} {incr k} {
        if {[dict get $gate_of $k] eq "X"} {
            lappend dummies [dict get $gate_x $k]
        }
    }
    set floor [dict create poly $floor_poly metal1 $floor_metal1]
    if {$floor_pcont ne ""} {
        dict set floor poly_contact $floor_pcont
    }
    if {$floor_local ne ""} {
        dict set floor local $floor_local
    }
    return [dict create row_end $row_end buses $bus_boxes(above) below_buses $bus_boxes(below) \
        bar $m1_bar(above) below_bar $m1_bar(below) dummies $dummies floor $floor]
}

# Lower edge of the local via at the END (above or below) of a strip on
# NET whose contact column runs from Y0 to Y1: under the net's bus on that
# side, or at the column's end for the gate bar. BUS_Y holds the bus slots
# of each side. The via sits at the bus edge nearer the row, because
# centred its local interconnect would come closer to the gate bar's than
# the local spacing.
proc guapo::strip_via_y {net end buses below_buses bus_y y0 y1} {
    set cont [guapo::rule cont_size]
    set nets [expr {$end eq "above" ? $buses : $below_buses}]
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        return [expr {$end eq "above" ? $y1 - $cont : $y0}]
    }
    lassign [lindex [dict get $bus_y $end] $index] b0 b1
    return [expr {$end eq "above" ? $b0 : $b1 - $cont}]
}

# X placement of a row, in grid units, without drawing: the row's end, each
# gate's x and device, each strip's contact and metal1 columns, and the
# diffusion of each island. Arguments as for guapo::device_row.
proc guapo::row_plan {width length gates strips {columns {}}} {

    # ISLANDS
    set islands {}
    set island {}
    foreach gate $gates {
        if {$gate eq "|"} {
            lappend islands $island
            set island {}
        } else {
            lappend island $gate
        }
    }
    lappend islands $island
    set strip_count 0
    foreach island $islands {
        if {[llength $island] == 0} {
            error "row has an island without fingers: $gates"
        }
        incr strip_count [expr {[llength $island] + 1}]
    }
    if {$strip_count != [llength $strips]} {
        error "row needs $strip_count strip nets, got [llength $strips]"
    }
    if {[llength $columns] == 0} {
        set columns [lrepeat $strip_count 1]
    }
    if {[llength $columns] != $strip_count} {
        error "row needs $strip_count contact column counts, got [llength $columns]"
    }

    # RULES
    set cont [guapo::rule cont_size]
    set cont_space [guapo::rule cont_space]
    set cont_to_gate [guapo::rule cont_to_gate]
    set diff_encl_end [guapo::rule diff_encl_cont_end]
    set m1_space [guapo::rule m1_space]
    set poly_space [guapo::rule poly_space]
    lassign [guapo::via1_sizes] via_drawn via_end
    set end_strip [expr {max($cont_to_gate + $cont + $diff_encl_end, [guapo::rule diff_ext_gate])}]

    # An end strip's metal1 may stand out of the diffusion; the break
    # between islands keeps the metal1 space as well as the diffusion space.
    set m1_single [expr {max($via_drawn, $cont + 2 * [guapo::rule m1_encl_cont], [guapo::rule m1_width])}]
    set overhang [expr {max(0, ($m1_single - $cont) / 2 - ($end_strip - $cont_to_gate - $cont))}]
    set gap [expr {max([guapo::rule diff_space], $m1_space + 2 * $overhang)}]

    # PLACEMENT
    set x 0
    set strip_index 0
    set gate_index 0
    set diffusion {}
    set cont_x {}
    set m1_x {}
    set gate_x {}
    set gate_of {}
    foreach island $islands {
        set count [llength $island]
        set start $x
        for {set k 0} {$k <= $count} {incr k} {
            set column_count [lindex $columns $strip_index]
            if {![string is integer -strict $column_count] || $column_count < 1} {
                error "a strip needs at least one contact column, got '$column_count'"
            }
            set body [expr {$column_count * $cont + ($column_count - 1) * $cont_space}]
            set m1_width [expr {max($via_drawn, $body + 2 * [guapo::rule m1_encl_cont], [guapo::rule m1_width])}]
            if {$k == 0 || $k == $count} {
                set strip [expr {max($cont_to_gate + $body + $diff_encl_end, [guapo::rule diff_ext_gate])}]
                set x0 [expr {$k == 0 ? $x + $strip - $cont_to_gate - $body : $x + $cont_to_gate}]
            } else {
                set strip [expr {max(2 * $cont_to_gate + $body, $poly_space, $m1_width + $m1_space - $length)}]
                if {($strip - $body) % 2} {
                    incr strip
                }
                set x0 [expr {$x + ($strip - $body) / 2}]
            }
            set m1_x0 [expr {$x0 - ($m1_width - $body) / 2}]
            lappend cont_x $x0 [expr {$x0 + $body}]
            lappend m1_x $m1_x0 [expr {$m1_x0 + $m1_width}]
            incr strip_index
            incr x $strip
            if {$k < $count} {
                dict set gate_x $gate_index $x
                dict set gate_of $gate_index [lindex $island $k]
                incr gate_index
                incr x $length
            }
        }
        lappend diffusion [list $start $x]
        incr x $gap
    }
    return [dict create row_end [expr {$x - $gap}] gate_count $gate_index gate_x $gate_x gate_of $gate_of \
        cont_x $cont_x m1_x $m1_x diffusion $diffusion]
}

# Width of a tap strip and the x of the two end taps of a row from 0 to
# ROW_END, with their contact columns: {x0 x1 contact_x0 contact_x1} for
# the left and the right tap.
proc guapo::tap_width {} {
    set cont [guapo::rule cont_size]
    return [expr {max($cont + 2 * [guapo::rule tap_encl_cont], [guapo::rule diff_width])}]
}

proc guapo::end_taps {row_end} {
    set cont [guapo::rule cont_size]
    set tap_width [guapo::tap_width]
    set gap [guapo::rule diff_space]
    set taps {}
    foreach x0 [list [expr {-$gap - $tap_width}] [expr {$row_end + $gap}]] {
        set cx0 [expr {$x0 + ($tap_width - $cont) / 2}]
        lappend taps [list $x0 [expr {$x0 + $tap_width}] $cx0 [expr {$cx0 + $cont}]]
    }
    return $taps
}

# Whether a row from 0 to ROW_END needs a tie bar: some diffusion lies
# farther than the kit's latch-up distance from both end taps, measured
# from the tap or from its contacts as the kit's rule does.
proc guapo::row_needs_tie_bar {row_end} {
    if {![guapo::has_fact tie_distance_max]} {
        error "kit '[guapo::fact name]' has no tie_distance_max"
    }
    lassign [guapo::end_taps $row_end] left right
    switch [guapo::fact tie_distance_from] {
        tap {
            set reach_left [lindex $left 1]
            set reach_right [lindex $right 0]
        }
        contact {
            set reach_left [lindex $left 3]
            set reach_right [lindex $right 2]
        }
        default {
            error "tie_distance_from must be tap or contact, got '[guapo::fact tie_distance_from]'"
        }
    }
    return [expr {$reach_right - $reach_left > 2 * [guapo::grid_units [guapo::fact tie_distance_max]]}]
}

# The largest count, from FIRST in steps of STEP, whose row needs no tie
# bar. ORDER is a command that takes the count and returns the row's gates
# and strip nets.
proc guapo::last_row_without_bar {width length first step order} {
    set count $first
    while {1} {
        lassign [{*}$order $count] gates strips
        set needs [guapo::row_needs_tie_bar [dict get [guapo::row_plan $width $length $gates $strips] row_end]]
        if {$needs && $count == $first} {
            error "a row of $first already needs a tie bar"
        }
        if {$needs} {
            return [expr {$count - $step}]
        }
        incr count $step
    }
}

# Body taps at both ends of a row from 0 to ROW_END, with the row's well.
# DUMMIES holds the x of a dummy gate at each end, or nothing; those gates
# are tied to the body through poly stubs above and below the tap, to keep
# the row symmetric. FLOOR gives the lowest edge of each layer that the
# row drew (guapo::device_row returns it), which a tie bar must clear.
# Returns the metal1 boxes of the two taps.
proc guapo::row_taps {type width row_end length dummies {floor {}}} {
    set cont [guapo::rule cont_size]
    set tap_encl [guapo::rule tap_encl_cont]
    set tap_encl_end [guapo::rule tap_encl_cont_end]
    set tap_width [guapo::tap_width]
    set tap_y0 [expr {min(0, ($width - $cont) / 2 - $tap_encl_end)}]
    set tap_y1 [expr {max($width, ($width + $cont) / 2 + $tap_encl_end)}]
    lassign [guapo::grow $tap_y0 $tap_y1 [guapo::tap_length_min $tap_width]] tap_y0 tap_y1
    set gap [guapo::rule diff_space]
    if {$type eq "nmos"} {
        set tap ptap
        set tap_contact ptap_contact
    } else {
        set tap ntap
        set tap_contact ntap_contact
    }
    set floor_poly [expr {[dict exists $floor poly] ? [dict get $floor poly] : -[guapo::rule poly_endcap]}]
    set floor_pcont [expr {[dict exists $floor poly_contact] ? [dict get $floor poly_contact] : ""}]
    set tap_boxes {}
    set m1_boxes {}
    foreach side {left right} dummy_x $dummies {x0 x1 cx0 cx1} [concat {*}[guapo::end_taps $row_end]] {
        lappend tap_boxes [list $x0 $tap_y0 $x1 $tap_y1]
        guapo::paint $tap $x0 $tap_y0 $x1 $tap_y1
        set cy0 [expr {$tap_y0 + $tap_encl_end}]
        set cy1 [expr {$tap_y1 - $tap_encl_end}]
        guapo::contact_stack $tap_contact $cx0 $cy0 $cx1 $cy1
        set m1_extension [guapo::rule m1_encl_cont]
        set m1_end [guapo::rule m1_encl_cont_end]
        set m1_box [list [expr {$cx0 - $m1_extension}] [expr {$cy0 - $m1_end}] [expr {$cx1 + $m1_extension}] [expr {$cy1 + $m1_end}]]
        if {$dummy_x ne ""} {
            set clearance [expr {max([guapo::rule pcont_to_diff], [guapo::rule pcont_to_ptap])}]
            set top_y0 [expr {max($width, $tap_y1) + $clearance}]
            set bottom_y0 [expr {min(0, $tap_y0) - $clearance - $cont}]
            if {$side eq "left"} {
                set stub_x0 $cx0
                set stub_x1 [expr {$dummy_x + $length}]
            } else {
                set stub_x0 $dummy_x
                set stub_x1 $cx1
            }
            set encl [guapo::rule poly_encl_cont]
            foreach tie_y0 [list $top_y0 $bottom_y0] {
                guapo::poly_contact $cx0 $tie_y0
                guapo::paint poly $stub_x0 [expr {$tie_y0 - $encl}] $stub_x1 [expr {$tie_y0 + $cont + $encl}]
            }
            guapo::paint poly $dummy_x [expr {$bottom_y0 - $encl}] [expr {$dummy_x + $length}] [expr {$top_y0 + $cont + $encl}]
            if {[guapo::has_layer local]} {
                guapo::paint local $cx0 $bottom_y0 $cx1 [expr {$top_y0 + $cont}]
            }
            set pad [guapo::metal1_pad_extension]
            lset m1_box 1 [expr {$bottom_y0 - $pad}]
            lset m1_box 3 [expr {$top_y0 + $cont + $pad}]
            set floor_poly [expr {min($floor_poly, $bottom_y0 - $encl)}]

            # The tie pad is wider than the tap's metal1, so a bar joined
            # to it keeps the metal1 space below it, or leaves a notch.
            set stub_metal1 [expr {$bottom_y0 - $pad}]
            dict set floor metal1 [expr {[dict exists $floor metal1] ? min([dict get $floor metal1], $stub_metal1) : $stub_metal1}]
            set floor_pcont [expr {$floor_pcont eq "" ? $bottom_y0 : min($floor_pcont, $bottom_y0)}]
            if {[guapo::has_layer local]} {
                set stub_local [expr {$bottom_y0 - [guapo::rule diff_encl_cont]}]
                dict set floor local [expr {[dict exists $floor local] ? min([dict get $floor local], $stub_local) : $stub_local}]
            }
        } else {
            lassign $m1_box x0 y0 x1 y1
            set m1_length [expr {int(ceil(double([guapo::area_units [guapo::fact m1_area_min]]) / ($x1 - $x0)))}]
            lassign [guapo::grow $y0 $y1 $m1_length] y0 y1
            set m1_box [list $x0 $y0 $x1 $y1]
        }
        guapo::paint metal1 {*}$m1_box
        lappend m1_boxes $m1_box
    }

    # TIE BAR
    # A row whose middle lies farther from the end taps than the kit's
    # latch-up distance gets a tap bar under it, joined to both end taps.
    set well_bottom $tap_y0
    if {[guapo::row_needs_tie_bar $row_end]} {
        if {[guapo::has_layer local]} {
            set tap_local [expr {$tap_y0 + $tap_encl_end - [guapo::rule local_encl_cont_end]}]
            dict set floor local [expr {[dict exists $floor local] ? min([dict get $floor local], $tap_local) : $tap_local}]
        }
        set bar [guapo::tie_bar_top $type $tap_y0 $floor_poly $floor_pcont $floor]
        set bar_y1 $bar
        set bar_y0 [expr {$bar_y1 - $tap_width}]
        set bar_x0 [lindex $tap_boxes 0 0]
        set bar_x1 [lindex $tap_boxes 1 2]
        guapo::paint $tap $bar_x0 $bar_y0 $bar_x1 $bar_y1
        set cut_space [guapo::rule cont_space]
        if {[guapo::has_layer local]} {
            set cut_space [expr {max($cut_space, [guapo::rule local_via_space])}]
        }
        set pitch [expr {$cont + $cut_space}]
        set span [expr {$bar_x1 - $bar_x0 - 2 * $tap_encl_end}]
        set cuts [expr {($span - $cont) / $pitch + 1}]
        set first [expr {$bar_x0 + ($bar_x1 - $bar_x0 - ($cuts - 1) * $pitch - $cont) / 2}]
        set cy0 [expr {$bar_y0 + $tap_encl}]
        for {set k 0} {$k < $cuts} {incr k} {
            set cx0 [expr {$first + $k * $pitch}]
            guapo::contact_stack $tap_contact $cx0 $cy0 [expr {$cx0 + $cont}] [expr {$cy0 + $cont}]
        }
        lassign [guapo::tie_bar_metal1 $bar_y1] m1_y0 m1_y1
        guapo::paint metal1 $bar_x0 $m1_y0 $bar_x1 $m1_y1
        foreach box $m1_boxes {
            lassign $box x0 y0 x1 y1
            guapo::paint metal1 $x0 $m1_y0 $x1 $y0
        }
        set well_bottom $bar_y0
    }

    # WELL
    if {$type eq "pmos"} {
        set encl_diff [guapo::rule nwell_encl_pdiff]
        set encl_tap [guapo::rule nwell_encl_ntap]
        set x0 [expr {[lindex $tap_boxes 0 0] - $encl_tap}]
        set x1 [expr {[lindex $tap_boxes 1 2] + $encl_tap}]
        set y0 [expr {min(-$encl_diff, $well_bottom - $encl_tap)}]
        set y1 [expr {max($width + $encl_diff, $tap_y1 + $encl_tap)}]
        lassign [guapo::grow $y0 $y1 [guapo::rule nwell_width]] y0 y1
        guapo::paint nwell $x0 $y0 $x1 $y1
    }
    set ::guapo::tap_boxes([magic::cellname list self]) $m1_boxes
    return $m1_boxes
}

# Metal1 strip of a tie bar whose tap top edge is at BAR_Y1: {y0 y1}.
proc guapo::tie_bar_metal1 {bar_y1} {
    set cont [guapo::rule cont_size]
    set cy0 [expr {$bar_y1 - [guapo::tap_width] + [guapo::rule tap_encl_cont]}]
    set height [expr {max($cont + 2 * [guapo::rule m1_encl_cont], [guapo::rule m1_width])}]
    set y0 [expr {$cy0 + ($cont - $height) / 2}]
    return [list $y0 [expr {$y0 + $height}]]
}

# Top edge of a tie bar under a row, the highest that keeps every spacing
# to what lies above it: the diffusion and the end taps, the implant
# spacing to the gates (which start at y = 0), poly and its contacts, and
# the metal1 and local interconnect of other nets.
proc guapo::tie_bar_top {type tap_y0 floor_poly floor_pcont floor} {
    set cont [guapo::rule cont_size]
    set gate_rule [expr {$type eq "nmos" ? "gate_to_ptap" : "gate_to_ntap"}]
    set limits [list \
        [expr {-[guapo::rule diff_space]}] \
        [expr {$tap_y0 - [guapo::rule diff_space]}] \
        [expr {-[guapo::rule $gate_rule]}] \
        [expr {$floor_poly - [guapo::rule poly_to_diff]}]]

    # the bar's contacts sit this far under its top edge
    set inset [expr {[guapo::tap_width] - [guapo::rule tap_encl_cont] - $cont}]
    lappend limits [expr {$floor_poly - [guapo::rule cont_to_gate] + $inset}]
    if {$floor_pcont ne ""} {
        lappend limits [expr {$floor_pcont - max([guapo::rule pcont_to_diff], [guapo::rule pcont_to_ptap])}]
    }
    if {[dict exists $floor metal1]} {
        lassign [guapo::tie_bar_metal1 0] - m1_top
        lappend limits [expr {[dict get $floor metal1] - [guapo::rule m1_space] - $m1_top}]
    }
    if {[dict exists $floor local]} {
        set local_top [expr {-$inset + [guapo::rule local_encl_cont_end]}]
        lappend limits [expr {[dict get $floor local] - [guapo::rule local_space] - $local_top}]
    }
    return [tcl::mathfunc::min {*}$limits]
}

# Checks shared by the row primitives; returns W and L in grid units.
proc guapo::check_device {w l fingers type types} {
    lassign [device_size W $w L $l] width length
    check_integer FINGERS $fingers
    if {$type ni $types} {
        error "type must be [join $types { or }], got '$type'"
    }
    if {$fingers < 1} {
        error "FINGERS must be at least 1, got $fingers"
    }
    return [list $width $length]
}
