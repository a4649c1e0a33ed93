source [file join [file dirname [info script]] common.tcl]

# One row of fingers in the current cell, in grid units. GATES lists each
# finger as a device name, X for a dummy, or | for a break in the
# diffusion. STRIPS holds the net of every contact strip, island by
# island, so an island of n fingers has n + 1 strips. Every real gate is on
# GATE_NET, strapped by a poly bar above the row under a metal1 bar. Strips
# of a net in BUSES reach that net's metal2 bus above the row (the first
# bus is the nearest), and strips of GATE_NET rise to the metal1 bar.
# Returns a dict with the row's end, the gate positions, the bus boxes and
# the metal1 bar.
proc guapo::device_row {type width length gates strips buses gate_net} {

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
    foreach net $strips {
        if {$net ni $buses && $net ne $gate_net} {
            error "strip net $net has neither a bus nor the gate bar"
        }
    }

    # RULES
    set cont [guapo::rule cont_size]
    set cont_to_gate [guapo::rule cont_to_gate]
    set diff_encl [guapo::rule diff_encl_cont]
    set diff_encl_end [guapo::rule diff_encl_cont_end]
    set m1_space [guapo::rule m1_space]
    set m2_space [guapo::rule m2_space]
    set poly_space [guapo::rule poly_space]
    set endcap [guapo::rule poly_endcap]
    lassign [guapo::via1_sizes] via_drawn via_end
    set bus [expr {max($via_drawn, [guapo::rule m2_width])}]
    set m1_width [expr {max($via_drawn, $cont + 2 * [guapo::rule m1_encl_cont], [guapo::rule m1_width])}]
    set end_strip [expr {max($cont_to_gate + $cont + $diff_encl_end, [guapo::rule diff_ext_gate])}]

    # An end strip's metal1 may stand out of the diffusion; the break
    # between islands keeps the metal1 space as well as the diffusion space.
    set overhang [expr {max(0, ($m1_width - $cont) / 2 - ($end_strip - $cont_to_gate - $cont))}]
    set gap [expr {max([guapo::rule diff_space], $m1_space + 2 * $overhang)}]

    # X PLACEMENT
    set x 0
    set strip_index 0
    set gate_index 0
    set diffusion {}
    foreach island $islands {
        set count [llength $island]
        set start $x
        for {set k 0} {$k <= $count} {incr k} {
            if {$k == 0} {
                set strip $end_strip
                set x0 [expr {$x + $strip - $cont_to_gate - $cont}]
            } elseif {$k == $count} {
                set strip $end_strip
                set x0 [expr {$x + $cont_to_gate}]
            } else {
                set strip [expr {max(2 * $cont_to_gate + $cont, $poly_space, $m1_width + $m1_space - $length)}]
                if {($strip - $cont) % 2} {
                    incr strip
                }
                set x0 [expr {$x + ($strip - $cont) / 2}]
            }
            set m1_x0 [expr {$x0 - ($m1_width - $cont) / 2}]
            set cont_x($strip_index) [list $x0 [expr {$x0 + $cont}]]
            set m1_x($strip_index) [list $m1_x0 [expr {$m1_x0 + $m1_width}]]
            incr strip_index
            incr x $strip
            if {$k < $count} {
                set gate_x($gate_index) $x
                set gate_of($gate_index) [lindex $island $k]
                incr gate_index
                incr x $length
            }
        }
        lappend diffusion [list $start $x]
        incr x $gap
    }
    set row_end [expr {$x - $gap}]

    # Y PLACEMENT
    set bus_y {}
    set y [expr {$width + $m2_space}]
    foreach net $buses {
        lappend bus_y [list $y [expr {$y + $bus}]]
        set y [expr {$y + $bus + $m2_space}]
    }
    set top_bus [lindex $bus_y end 1]
    set pad [guapo::metal1_pad_extension]
    set gate_cont_y0 [expr {$top_bus + $via_end + $m1_space + $pad}]
    set bar_y0 [expr {$gate_cont_y0 - [guapo::rule poly_encl_cont]}]
    set bar_y1 [expr {$gate_cont_y0 + $cont + [guapo::rule poly_encl_cont]}]
    set m1_bar_y0 [expr {$gate_cont_y0 - $pad}]
    set m1_bar_y1 [expr {$gate_cont_y0 + $cont + $pad}]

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
    set real {}
    for {set k 0} {$k < $gate_index} {incr k} {
        set x0 $gate_x($k)
        set x1 [expr {$x0 + $length}]
        if {$gate_of($k) eq "X"} {
            guapo::paint poly $x0 [expr {-$endcap}] $x1 [expr {$width + $endcap}]
        } else {
            guapo::paint poly $x0 [expr {-$endcap}] $x1 $bar_y1
            lappend real $k
        }
    }
    if {[llength $real] == 0} {
        error "row has no real gate: $gates"
    }
    for {set k 0} {$k < $strip_index} {incr k} {
        lassign $cont_x($k) x0 x1
        guapo::contact_stack $contact $x0 $diff_encl $x1 [expr {$width - $diff_encl}]
    }

    # GATE BAR
    set first [lindex $real 0]
    set last [lindex $real end]
    guapo::paint poly $gate_x($first) $bar_y0 [expr {$gate_x($last) + $length}] $bar_y1
    set pads {}
    foreach k $real {
        set cx0 [expr {$gate_x($k) + ($length - $cont) / 2}]
        lappend pads {*}[guapo::poly_contact $cx0 $gate_cont_y0]
    }

    # Short gates put the contacts' local interconnect closer than its
    # spacing, so one strip covers them all.
    if {[guapo::has_layer local]} {
        set extend [guapo::rule local_encl_cont_end]
        set side [guapo::rule diff_encl_cont]
        set first_x [expr {$gate_x($first) + ($length - $cont) / 2 - $extend}]
        set last_x [expr {$gate_x($last) + ($length + $cont) / 2 + $extend}]
        guapo::paint local $first_x [expr {$gate_cont_y0 - $side}] $last_x [expr {$gate_cont_y0 + $cont + $side}]
    }
    set m1_bar [list [tcl::mathfunc::min {*}[lmap {x0 y0 x1 y1} $pads {set x0}]] $m1_bar_y0 \
        [tcl::mathfunc::max {*}[lmap {x0 y0 x1 y1} $pads {set x1}]] $m1_bar_y1]

    # STRIPS
    set y0 [expr {$diff_encl - [guapo::rule m1_encl_cont_end]}]
    foreach net $buses {
        set span($net) {}
    }
    for {set k 0} {$k < $strip_index} {incr k} {
        set net [lindex $strips $k]
        lassign $m1_x($k) x0 x1
        if {$net eq $gate_net} {
            set y1 $m1_bar_y1
            lset m1_bar 0 [expr {min([lindex $m1_bar 0], $x0)}]
            lset m1_bar 2 [expr {max([lindex $m1_bar 2], $x1)}]
        } else {
            lassign [lindex $bus_y [lsearch -exact $buses $net]] b0 b1
            guapo::via1_at $x0 $b0 $x1 $b1
            set y1 [expr {$b1 + $via_end}]
            lappend span($net) $x0 $x1
        }
        guapo::paint metal1 $x0 $y0 $x1 $y1
    }
    guapo::paint metal1 {*}$m1_bar

    # BUSES
    set bus_length_min [expr {int(ceil(double([guapo::area_units [guapo::fact m2_area_min]]) / $bus))}]
    set bus_boxes {}
    foreach net $buses box $bus_y {
        if {[llength $span($net)] == 0} {
            error "bus $net has no strip"
        }
        set left [expr {[tcl::mathfunc::min {*}$span($net)] - $via_end}]
        set right [expr {[tcl::mathfunc::max {*}$span($net)] + $via_end}]
        lassign [guapo::grow $left $right $bus_length_min] left right
        lassign $box b0 b1
        guapo::paint metal2 $left $b0 $right $b1
        dict set bus_boxes $net [list $left $b0 $right $b1]
    }

    set dummies {}
    for {set k 0} {$k < $gate_index} {incr k} {
        if {$gate_of($k) eq "X"} {
            lappend dummies $gate_x($k)
        }
    }
    return [dict create row_end $row_end buses $bus_boxes bar $m1_bar dummies $dummies]
}

# Body taps at both ends of a row from 0 to ROW_END, with the row's well.
# DUMMIES holds the x of a dummy gate at each end, or nothing; those gates
# are tied to the body through poly stubs above and below the tap, to keep
# the row symmetric. Returns the metal1 boxes of the two taps.
proc guapo::row_taps {type width row_end length dummies} {
    set cont [guapo::rule cont_size]
    set tap_encl [guapo::rule tap_encl_cont]
    set tap_encl_end [guapo::rule tap_encl_cont_end]
    set tap_width [expr {max($cont + 2 * $tap_encl, [guapo::rule diff_width])}]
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
    set tap_boxes {}
    set m1_boxes {}
    foreach side {left right} dummy_x $dummies {
        if {$side eq "left"} {
            set x1 [expr {-$gap}]
            set x0 [expr {$x1 - $tap_width}]
        } else {
            set x0 [expr {$row_end + $gap}]
            set x1 [expr {$x0 + $tap_width}]
        }
        lappend tap_boxes [list $x0 $tap_y0 $x1 $tap_y1]
        guapo::paint $tap $x0 $tap_y0 $x1 $tap_y1
        set cx0 [expr {$x0 + ($tap_width - $cont) / 2}]
        set cx1 [expr {$cx0 + $cont}]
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
            set lowest [expr {$bottom_y0 - $encl}]
        } else {
            set lowest [expr {min(0, $tap_y0)}]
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
    if {[guapo::has_fact tie_distance_max]} {
        set reach [expr {$row_end / 2 + $gap}]
        if {$reach > [guapo::grid_units [guapo::fact tie_distance_max]]} {
            set clearance [expr {max($gap, [guapo::rule pcont_to_ptap], [guapo::rule poly_to_diff])}]
            set bar_y1 [expr {$lowest - $clearance}]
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
            set m1_height [expr {max($cont + 2 * [guapo::rule m1_encl_cont], [guapo::rule m1_width])}]
            set m1_y0 [expr {$cy0 + ($cont - $m1_height) / 2}]
            guapo::paint metal1 $bar_x0 $m1_y0 $bar_x1 [expr {$m1_y0 + $m1_height}]
            foreach box $m1_boxes {
                lassign $box x0 y0 x1 y1
                guapo::paint metal1 $x0 $m1_y0 $x1 $y0
            }
            set well_bottom $bar_y0
        }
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
    return $m1_boxes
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
