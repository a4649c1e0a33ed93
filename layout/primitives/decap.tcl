source [file join [file dirname [info script]] common.tcl]

# Finger width and gate length in grid units, checked against the kit.
proc decap_finger {w l} {
    return [guapo::device_size "finger width -w" $w "gate length -l" $l]
}

# Placement of ROWS devices of FINGERS fingers each, in grid units. Every
# row is, from the bottom, a tap strip under a VSS metal1 strip, the
# diffusion with its VSS contact columns, and the poly bar under a VDD
# metal1 strip. The first column of every row is extended into a VSS spine
# and a VDD spine runs right of the last column, so the metal1 strips of
# the two nets interleave like combs. The VSS rail covers the bottom tap
# strip.
proc decap_plan {width length fingers rows} {
    set cont [guapo::rule cont_size]
    set cont_space [guapo::rule cont_space]
    set cont_to_gate [guapo::rule cont_to_gate]
    set diff_encl [guapo::rule diff_encl_cont]
    set diff_encl_end [guapo::rule diff_encl_cont_end]
    set tap_encl [guapo::rule tap_encl_cont]
    set tap_encl_end [guapo::rule tap_encl_cont_end]
    set poly_encl [guapo::rule poly_encl_cont]
    set poly_encl_end [guapo::rule poly_encl_cont_end]
    set poly_to_diff [guapo::rule poly_to_diff]
    set endcap [guapo::rule poly_endcap]
    set m1_encl [guapo::rule m1_encl_cont]
    set m1_end [guapo::rule m1_encl_cont_end]
    set m1_space [guapo::rule m1_space]
    set local [guapo::has_layer local]
    if {$local} {
        set local_end [guapo::rule local_encl_cont_end]
        set local_space [guapo::rule local_space]
        set local_via_space [guapo::rule local_via_space]
    }

    # Shapes other than the rails keep half a spacing from the box edge, so
    # that fillers abut. The half diffusion spacing also keeps the implant
    # that Magic grows around diffusion inside the box on both kits.
    set margin 0
    foreach role {diff_space poly_space m1_space} {
        set margin [expr {max($margin, ([guapo::rule $role] + 1) / 2)}]
    }
    if {$local} {
        set margin [expr {max($margin, ($local_space + 1) / 2)}]
    }

    # X PLACEMENT (diffusion starts at 0, shifted to the margin below)
    set m1_column [expr {max($cont + 2 * $m1_encl, [guapo::rule m1_width])}]
    if {($m1_column - $cont) % 2} {
        incr m1_column
    }
    set m1_offset [expr {($m1_column - $cont) / 2}]
    set strip_end [expr {max($cont_to_gate + $cont + $diff_encl_end, [guapo::rule diff_ext_gate])}]
    set strip [expr {max(2 * $cont_to_gate + $cont, [guapo::rule poly_space], $m1_column + $m1_space - $length, $cont + $cont_space - $length)}]
    if {$local} {
        set strip [expr {max($strip, $cont + $local_space - $length, $cont + $local_via_space - $length)}]
    }
    if {($strip - $cont) % 2} {
        incr strip
    }
    set gates {}
    set columns [list [expr {$strip_end - $cont_to_gate - $cont}]]
    set x $strip_end
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates $x
        incr x $length
        if {$k < $fingers - 1} {
            lappend columns [expr {$x + ($strip - $cont) / 2}]
            incr x $strip
        } else {
            lappend columns [expr {$x + $cont_to_gate}]
        }
    }
    set diff_x1 [expr {$x + $strip_end}]
    set vss_spine_x0 [expr {[lindex $columns 0] - $m1_offset}]
    set vss_spine_x1 [expr {$vss_spine_x0 + $m1_column}]

    # tap strip contacts stop short of the strip ends
    set tap_inset [expr {max($tap_encl_end, $m1_end)}]
    if {$local} {
        set tap_inset [expr {max($tap_inset, $local_end)}]
    }
    set tap_m1_x1 [expr {max([lindex $columns end] + $cont + $m1_offset, 2 * $tap_inset + $cont)}]
    set vdd_spine_x0 [expr {$tap_m1_x1 + $m1_space}]
    set vdd_x0 [expr {$vss_spine_x1 + $m1_space}]
    set first_gate [lindex $gates 0]
    set last_gate_x1 [expr {[lindex $gates end] + $length}]
    set pcont_x0 [expr {max($vdd_x0 + $m1_end, $first_gate + $poly_encl_end)}]
    set pcont_x1 [expr {$last_gate_x1 - $poly_encl_end}]
    if {$pcont_x1 - $pcont_x0 < $cont} {
        set pcont_x1 [expr {$pcont_x0 + $cont}]
    }
    set bar_x0 [expr {min($first_gate, $pcont_x0 - $poly_encl_end)}]
    set bar_x1 [expr {max($last_gate_x1, $pcont_x1 + $poly_encl_end)}]
    set vdd_spine_x1 [expr {max($vdd_spine_x0 + $m1_column, $pcont_x1 + $m1_end)}]

    # Y PLACEMENT (relative to the bottom of a row's tap)
    set tap_height [expr {max($cont + 2 * $tap_encl, [guapo::rule diff_width])}]
    if {($tap_height - $cont) % 2} {
        incr tap_height
    }
    # A tap too short for its area rule reaches on under the VDD spine.
    set tap_x1 [expr {max($tap_m1_x1, [guapo::tap_length_min $tap_height])}]
    set tap_cont_y0 [expr {($tap_height - $cont) / 2}]
    set tap_cont_y1 [expr {$tap_cont_y0 + $cont}]
    set m1_side [expr {max($m1_encl, ([guapo::rule m1_width] - $cont + 1) / 2)}]
    set vss_y0 [expr {$tap_cont_y0 - $m1_side}]
    set vss_y1 [expr {$tap_cont_y1 + $m1_side}]

    set diff_y0 [expr {max($tap_height + [guapo::rule diff_space], $tap_height + [guapo::rule gate_to_ptap], \
        $tap_height + $endcap + $poly_to_diff, \
        $tap_cont_y1 + $cont_to_gate + $endcap, $tap_cont_y1 + $cont_space - $diff_encl)}]
    if {$local} {
        set diff_y0 [expr {max($diff_y0, $tap_cont_y1 + $local_space + $local_end - $diff_encl, \
            $tap_cont_y1 + $local_via_space - $diff_encl)}]
    }
    set diff_y1 [expr {$diff_y0 + $width}]
    set cont_y0 [expr {$diff_y0 + $diff_encl}]
    set cont_y1 [expr {$diff_y1 - $diff_encl}]
    set column_y1 [expr {$cont_y1 + $m1_end}]

    set pcont_y0 [expr {max($diff_y1 + [guapo::rule pcont_to_diff], $diff_y1 + $poly_to_diff + $poly_encl, \
        $diff_y1 + $endcap - $cont - $poly_encl, $column_y1 + $m1_space + $m1_side, $cont_y1 + $cont_space)}]
    if {$local} {
        set pcont_y0 [expr {max($pcont_y0, $cont_y1 + $local_end + $local_space, $cont_y1 + $local_via_space)}]
    }
    set pcont_y1 [expr {$pcont_y0 + $cont}]
    set bar_y1 [expr {$pcont_y1 + $poly_encl}]
    set vdd_y0 [expr {$pcont_y0 - $m1_side}]
    set vdd_y1 [expr {$pcont_y1 + $m1_side}]

    set pitch [expr {max($bar_y1 + $poly_to_diff, $pcont_y1 + [guapo::rule pcont_to_ptap], $diff_y1 + [guapo::rule gate_to_ptap], \
        $vdd_y1 + $m1_space - $vss_y0, $pcont_y1 + $cont_space - $tap_cont_y0)}]
    if {$local} {
        set pitch [expr {max($pitch, $pcont_y1 + $local_space - $tap_cont_y0, $pcont_y1 + $local_via_space - $tap_cont_y0)}]
    }

    # BOX
    set left [expr {min(0, $vss_spine_x0, $bar_x0)}]
    set right [expr {max($diff_x1, $tap_x1, $vdd_spine_x1, $bar_x1)}]
    set shift [expr {$margin - $left}]
    set box_width [expr {$right + $shift + $margin}]
    set top [expr {max($vdd_y1, $bar_y1 + $margin)}]
    set box_height [expr {$margin + ($rows - 1) * $pitch + $top}]

    set plan [dict create box_width $box_width box_height $box_height margin $margin pitch $pitch]
    foreach key {diff_x1 vss_spine_x0 vss_spine_x1 tap_x1 tap_m1_x1 vdd_spine_x0 vdd_spine_x1 vdd_x0 \
            pcont_x0 pcont_x1 bar_x0 bar_x1} {
        dict set plan $key [expr {[set $key] + $shift}]
    }
    dict set plan gates [lmap value $gates {expr {$value + $shift}}]
    dict set plan columns [lmap value $columns {expr {$value + $shift}}]
    dict set plan diff_x0 $shift
    dict set plan tap_x0 $shift
    dict set plan tap_inset $tap_inset
    foreach key {tap_height tap_cont_y0 tap_cont_y1 vss_y0 vss_y1 diff_y0 diff_y1 cont_y0 cont_y1 \
            column_y1 pcont_y0 pcont_y1 bar_y1 vdd_y0 vdd_y1 m1_offset m1_column} {
        dict set plan $key [set $key]
    }
    return $plan
}

proc decap_count_check {what value} {
    guapo::check_integer $what $value
    if {$value < 1} {
        error "$what must be at least 1, got $value"
    }
}

# Smallest box {width height} in um for COUNT devices of FINGERS fingers.
proc decap_box {kit w l fingers count} {
    guapo::use_kit $kit
    lassign [decap_finger $w $l] width length
    decap_count_check FINGERS $fingers
    decap_count_check COUNT $count
    set plan [decap_plan $width $length $fingers $count]
    return [list [guapo::microns [dict get $plan box_width]] [guapo::microns [dict get $plan box_height]]]
}

# Contact row or column with its stack up to metal1; the caller draws the
# metal1. The local interconnect runs along the whole row, and with a PITCH
# in grid units the cuts are single ones at most PITCH apart.
proc decap_contact_row {contact pitch x0 y0 x1 y1} {
    set cont [guapo::rule cont_size]
    set smallest [expr {$cont + [guapo::rule cont_space]}]
    if {[guapo::has_layer local]} {
        set smallest [expr {max($smallest, $cont + [guapo::rule local_via_space])}]
        set extend [guapo::rule local_encl_cont_end]
        if {$x1 - $x0 > $y1 - $y0} {
            guapo::paint local [expr {$x0 - $extend}] $y0 [expr {$x1 + $extend}] $y1
        } else {
            guapo::paint local $x0 [expr {$y0 - $extend}] $x1 [expr {$y1 + $extend}]
        }
    }
    foreach cut [guapo::spread_cuts [list $x0 $y0 $x1 $y1] $pitch $cont $smallest] {
        guapo::paint $contact {*}$cut
        if {[guapo::has_layer local]} {
            guapo::paint local_via {*}$cut
        }
    }
}

# MOS gate-oxide filler in the box (0, 0) to (W, H) between a VSS rail at
# the bottom and a VDD rail at the top. Fillers abut side by side; a filler
# stacked on another is flipped in y so that the rails of one net meet.
# With -cut_pitch the tap rows, the source and drain columns and the gate
# contact rows hold single cuts at most that far apart (um) in place of
# full rows.
proc decap {kit name w h args} {
    guapo::use_kit $kit
    set option [guapo::options {w 5 l 5 cut_pitch 0} $args]

    # CHECKS
    guapo::check_number "box width W" $w
    guapo::check_number "box height H" $h
    set cell_width [guapo::grid_units $w]
    set cell_height [guapo::grid_units $h]
    lassign [decap_finger [dict get $option w] [dict get $option l]] width length
    set cut_pitch [dict get $option cut_pitch]
    guapo::check_number "-cut_pitch" $cut_pitch
    set cut_units [guapo::grid_units $cut_pitch]
    set least [expr {[guapo::rule cont_size] + [guapo::rule cont_space]}]
    if {[guapo::has_layer local]} {
        set least [expr {max($least, [guapo::rule cont_size] + [guapo::rule local_via_space])}]
    }
    if {$cut_units < 0 || ($cut_units > 0 && $cut_units < 2 * $least)} {
        error "-cut_pitch $cut_pitch um is below twice the cut pitch of [guapo::microns $least] um"
    }
    set smallest [decap_plan $width $length 1 1]
    if {$cell_width < [dict get $smallest box_width] || $cell_height < [dict get $smallest box_height]} {
        error "decap box $w x $h um is smaller than the smallest box of [guapo::microns [dict get $smallest box_width]] x [guapo::microns [dict get $smallest box_height]] um for one finger of W [guapo::microns $width] um and L [guapo::microns $length] um"
    }

    # FINGERS AND ROWS
    # The row widens with every finger by at least one grid unit, so a
    # bisection up to the box width in grid units finds the most that fit.
    set fingers 1
    set too_many [expr {$cell_width + 1}]
    while {$too_many - $fingers > 1} {
        set middle [expr {($fingers + $too_many) / 2}]
        if {[dict get [decap_plan $width $length $middle 1] box_width] <= $cell_width} {
            set fingers $middle
        } else {
            set too_many $middle
        }
    }
    set pitch [dict get $smallest pitch]
    set rows [expr {1 + ($cell_height - [dict get $smallest box_height]) / $pitch}]
    set plan [decap_plan $width $length $fingers $rows]
    dict with plan {}

    # ROWS
    guapo::new_cell $name {VDD VSS}
    set cont [guapo::rule cont_size]
    set endcap [guapo::rule poly_endcap]
    set poly_encl [guapo::rule poly_encl_cont]
    set top_row [expr {$rows - 1}]
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$margin + $row * $pitch}]

        # tap strip
        guapo::paint ptap $tap_x0 $base $tap_x1 [expr {$base + $tap_height}]
        decap_contact_row ptap_contact $cut_units [expr {$tap_x0 + $tap_inset}] [expr {$base + $tap_cont_y0}] \
            [expr {$tap_m1_x1 - $tap_inset}] [expr {$base + $tap_cont_y1}]
        if {$row == 0} {
            set rail [list 0 0 $cell_width [expr {$base + $vss_y1}]]
            guapo::paint metal1 {*}$rail
            guapo::pin VSS metal1 {*}$rail
        } else {
            guapo::paint metal1 $tap_x0 [expr {$base + $vss_y0}] $tap_m1_x1 [expr {$base + $vss_y1}]
        }

        # fingers and columns
        guapo::paint ndiff $diff_x0 [expr {$base + $diff_y0}] $diff_x1 [expr {$base + $diff_y1}]
        foreach x0 $gates {
            guapo::paint poly $x0 [expr {$base + $diff_y0 - $endcap}] [expr {$x0 + $length}] [expr {$base + $bar_y1}]
        }
        foreach x0 $columns {
            decap_contact_row ndiff_contact $cut_units $x0 [expr {$base + $cont_y0}] [expr {$x0 + $cont}] [expr {$base + $cont_y1}]
            set m1_x0 [expr {$x0 - $m1_offset}]
            guapo::paint metal1 $m1_x0 [expr {$base + $vss_y0}] [expr {$m1_x0 + $m1_column}] [expr {$base + $column_y1}]
        }

        # gate bar
        guapo::paint poly $bar_x0 [expr {$base + $pcont_y0 - $poly_encl}] $bar_x1 [expr {$base + $bar_y1}]
        decap_contact_row poly_contact $cut_units $pcont_x0 [expr {$base + $pcont_y0}] $pcont_x1 [expr {$base + $pcont_y1}]
        guapo::paint metal1 $vdd_x0 [expr {$base + $vdd_y0}] $vdd_spine_x1 [expr {$base + $vdd_y1}]
    }

    # VDD RAIL
    # The rail keeps the strip's height at the top edge, so that the
    # rails of abutting fillers line up, and the spine bridges the height
    # left over above the rows. A rail grown over it would pass 3 um and
    # need the wide metal spacing (met1.3b) on SKY130. A top strip less than
    # a spacing below the rail is grown up to it.
    set rail [list 0 [expr {$cell_height - $vdd_y1 + $vdd_y0}] $cell_width $cell_height]
    set strip_y0 [expr {$margin + $top_row * $pitch + $vdd_y0}]
    set strip_y1 [expr {$margin + $top_row * $pitch + $vdd_y1}]
    set gap [expr {[lindex $rail 1] - $strip_y1}]
    if {$gap > 0 && $gap < [guapo::rule m1_space]} {
        guapo::paint metal1 $vdd_x0 $strip_y0 $vdd_spine_x1 [lindex $rail 1]
    }
    guapo::paint metal1 {*}$rail
    guapo::pin VDD metal1 {*}$rail

    # SPINES
    guapo::paint metal1 $vss_spine_x0 0 $vss_spine_x1 [expr {$margin + $top_row * $pitch + $column_y1}]
    guapo::paint metal1 $vdd_spine_x0 [expr {$margin + $vdd_y0}] $vdd_spine_x1 $cell_height

    # NETLIST
    set model [guapo::fact nmos]
    set lines {}
    for {set index 1} {$index <= $rows * $fingers} {incr index} {
        lappend lines [guapo::device_line D$index $model VSS VDD VSS VSS $width $length]
    }
    guapo::write_subckt $name {VDD VSS} $lines
    set sizes [open [file join $guapo::netlist_dir $name.txt] w]
    puts $sizes "decap_w [guapo::microns $width]"
    puts $sizes "decap_l [guapo::microns $length]"
    puts $sizes "decap_fingers $fingers"
    puts $sizes "decap_count $rows"
    close $sizes
    return [dict create w [guapo::microns $width] l [guapo::microns $length] fingers $fingers count $rows]
}
