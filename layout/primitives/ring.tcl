source [file join [file dirname [info script]] common.tcl]

# Smallest box side of a ring kind in grid units, and its reason. Below
# the kit's ring_box_min the area inside the ring breaks hole and implant
# rules that the ring does not draw around.
proc ring_smallest {kind} {
    set role [expr {$kind eq "deep" ? "nwell_space" : "diff_space"}]
    set smallest [guapo::rule $role]
    set reason [guapo::rulename $role]
    set inside [guapo::grid_units [guapo::fact ring_box_min]]
    if {$inside > $smallest} {
        return [list $inside "area inside the ring"]
    }
    return [list $smallest $reason]
}

# Metal1 of a drawn ring in its own grid units: the bottom, top, left and
# right sides.
proc ring_metal {name} {
    if {![info exists ::guapo::ring_metal($name)]} {
        error "no ring $name was drawn"
    }
    return $::guapo::ring_metal($name)
}

# Closed tap ring around the box (0, 0) to (W, H), with its inner edge on
# the box edge. KIND is substrate (p+ tap to VSS), nwell (n+ tap in an
# n-well that covers the box, to VDD) or deep (a deep n-well under the box,
# closed by an n-well ring with an n+ tap, to VDD). With -cut_pitch each
# side holds single cuts at most that far apart (um), the first and last at
# the side's ends, in place of a full row.
proc ring {kit name kind w h args} {
    guapo::use_kit $kit
    set option [guapo::options {cut_pitch 0} $args]

    # CHECKS
    if {$kind ni {substrate nwell deep}} {
        error "ring kind must be substrate, nwell or deep, got '$kind'"
    }
    if {$kind eq "deep" && ![guapo::fact deep_nwell]} {
        error "kit '$kit' has no deep n-well for the guard ring"
    }
    guapo::check_number W $w
    guapo::check_number H $h
    set cut_pitch [dict get $option cut_pitch]
    guapo::check_number "-cut_pitch" $cut_pitch
    set width [guapo::grid_units $w]
    set height [guapo::grid_units $h]
    lassign [ring_smallest $kind] smallest reason
    if {$width < $smallest || $height < $smallest} {
        error "ring box $w x $h um is smaller than the $kind ring's minimum of [guapo::microns $smallest] um ($reason)"
    }

    # RULES
    set cont [guapo::rule cont_size]
    set cont_space [guapo::rule cont_space]
    set tap_encl [guapo::rule tap_encl_cont]
    set tap_encl_end [guapo::rule tap_encl_cont_end]
    set tap [expr {max($cont + 2 * $tap_encl, [guapo::rule diff_width])}]
    set m1_encl [guapo::rule m1_encl_cont]
    set m1 [expr {max($cont + 2 * $m1_encl, [guapo::rule m1_width])}]

    # largest cut spacing on the contact rows
    set cut_space $cont_space
    if {[guapo::has_layer local]} {
        set cut_space [expr {max($cut_space, [guapo::rule local_via_space])}]
    }

    if {$kind eq "substrate"} {
        set net VSS
        set tap_layer ptap
        set contact ptap_contact
    } else {
        set net VDD
        set tap_layer ntap
        set contact ntap_contact
    }
    set gap 0

    # The deep ring's n-well overlaps the deep n-well edge: its hole lies
    # nwell.6 inside the deep n-well and it reaches nwell.5a outside.
    if {$kind eq "deep"} {
        set hole [guapo::rule dnwell_encl_hole]
        set outside [guapo::rule nwell_encl_dnwell]
        set well_width [expr {max($hole + $outside, $tap + 2 * [guapo::rule nwell_encl_ntap])}]
        set gap [expr {($well_width - $tap) / 2}]
    }

    # Twice the cut pitch keeps evenly spread cuts a cut pitch apart.
    set pitch [guapo::grid_units $cut_pitch]
    set smallest_pitch [expr {$cont + $cut_space}]
    if {$pitch < 0 || ($pitch > 0 && $pitch < 2 * $smallest_pitch)} {
        error "-cut_pitch $cut_pitch um is below twice the cut pitch of [guapo::microns $smallest_pitch] um"
    }

    guapo::new_cell $name [list $net]

    # TAP RING
    set x0 [expr {-$gap - $tap}]
    set y0 [expr {-$gap - $tap}]
    set x1 [expr {$width + $gap + $tap}]
    set y1 [expr {$height + $gap + $tap}]
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $tap}]] \
        [list $x0 [expr {$y1 - $tap}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $tap}] $y1] \
        [list [expr {$x1 - $tap}] $y0 $x1 $y1]]
    foreach side $sides {
        guapo::paint $tap_layer {*}$side
    }

    # CONTACTS AND METAL
    # The top and bottom rows run into the corners. The side rows stop the
    # largest cut spacing short of them, because Magic centres the cuts in
    # each row and may put a side row's last cut at its very end. Side rows
    # too short for a cut are left out.
    set offset [expr {($tap - $cont) / 2}]
    set metal_offset [expr {($tap - $m1) / 2}]
    set end [expr {max($tap_encl_end, $metal_offset + [guapo::rule m1_encl_cont_end])}]
    set bottom [list [expr {$x0 + $end}] [expr {$y0 + $offset}] [expr {$x1 - $end}] [expr {$y0 + $offset + $cont}]]
    set top [list [expr {$x0 + $end}] [expr {$y1 - $offset - $cont}] [expr {$x1 - $end}] [expr {$y1 - $offset}]]
    set rows [list $bottom $top]
    set side_y0 [expr {[lindex $bottom 3] + $cut_space}]
    set side_y1 [expr {[lindex $top 1] - $cut_space}]
    if {$side_y1 - $side_y0 >= $cont} {
        lappend rows [list [expr {$x0 + $offset}] $side_y0 [expr {$x0 + $offset + $cont}] $side_y1]
        lappend rows [list [expr {$x1 - $offset - $cont}] $side_y0 [expr {$x1 - $offset}] $side_y1]
    }
    foreach row $rows {
        foreach cut [guapo::spread_cuts $row $pitch $cont $smallest_pitch] {
            guapo::paint $contact {*}$cut
            if {[guapo::has_layer local]} {
                guapo::paint local_via {*}$cut
            }
        }
    }
    set metal [list \
        [list [expr {$x0 + $metal_offset}] [expr {$y0 + $metal_offset}] [expr {$x1 - $metal_offset}] [expr {$y0 + $metal_offset + $m1}]] \
        [list [expr {$x0 + $metal_offset}] [expr {$y1 - $metal_offset - $m1}] [expr {$x1 - $metal_offset}] [expr {$y1 - $metal_offset}]] \
        [list [expr {$x0 + $metal_offset}] [expr {$y0 + $metal_offset}] [expr {$x0 + $metal_offset + $m1}] [expr {$y1 - $metal_offset}]] \
        [list [expr {$x1 - $metal_offset - $m1}] [expr {$y0 + $metal_offset}] [expr {$x1 - $metal_offset}] [expr {$y1 - $metal_offset}]]]
    foreach side $metal {
        if {[guapo::has_layer local]} {
            lassign $side a b c d
            set inset [expr {($m1 - $cont) / 2}]
            set horizontal [expr {$c - $a > $d - $b}]
            if {$horizontal} {
                guapo::paint local $a [expr {$b + $inset}] $c [expr {$d - $inset}]
            } else {
                guapo::paint local [expr {$a + $inset}] $b [expr {$c - $inset}] $d
            }
        }
        guapo::paint metal1 {*}$side
    }
    guapo::pin $net metal1 {*}[lindex $metal 0]
    set ::guapo::ring_metal($name) $metal

    # WELLS
    switch $kind {
        nwell {
            set encl [guapo::rule nwell_encl_ntap]
            guapo::paint nwell [expr {$x0 - $encl}] [expr {$y0 - $encl}] [expr {$x1 + $encl}] [expr {$y1 + $encl}]
        }
        deep {
            set well_x0 [expr {$x0 - ($well_width - $tap) / 2}]
            set well_y0 [expr {$y0 - ($well_width - $tap) / 2}]
            set well_x1 [expr {$x1 + ($well_width - $tap) / 2}]
            set well_y1 [expr {$y1 + ($well_width - $tap) / 2}]
            foreach side [list \
                [list $well_x0 $well_y0 $well_x1 [expr {$well_y0 + $well_width}]] \
                [list $well_x0 [expr {$well_y1 - $well_width}] $well_x1 $well_y1] \
                [list $well_x0 $well_y0 [expr {$well_x0 + $well_width}] $well_y1] \
                [list [expr {$well_x1 - $well_width}] $well_y0 $well_x1 $well_y1]] {
                guapo::paint nwell {*}$side
            }
            set outside [guapo::rule nwell_encl_dnwell]
            guapo::paint dnwell [expr {$well_x0 + $outside}] [expr {$well_y0 + $outside}] [expr {$well_x1 - $outside}] [expr {$well_y1 - $outside}]
        }
    }

    # NETLIST
    guapo::write_subckt $name [list $net] {}
    return $name
}
