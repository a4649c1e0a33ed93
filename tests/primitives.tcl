set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives pair.tcl]
source [file join $root layout primitives ring.tcl]
source [file join $root layout primitives mirror.tcl]
source [file join $root layout primitives switch.tcl]
source [file join $root layout primitives decap.tcl]

set kit [guapo::kit_of_technology [magic::tech name]]
guapo::use_kit $kit
set work [file join $root build tests $kit]
file delete -force $work
file mkdir $work
set guapo::netlist_dir $work
source [file join $root tests harness.tcl]
harness_open [file join $work results.txt] $kit
set serial 0

proc fresh_name {} {
    global serial
    incr serial
    return test_cell_$serial
}

set w_min [guapo::microns [guapo::rule w_min]]
set l_min [guapo::microns [guapo::rule l_min]]
set below_w [guapo::microns [expr {[guapo::rule w_min] - 1}]]

# KIT NAMES
expect_error nokit_pair {*unknown kit 'nokit'*} {pair nokit [fresh_name] 1.0 $l_min 2}
expect_error nokit_ring {*unknown kit 'nokit'*} {ring nokit [fresh_name] substrate 2.0 2.0}
set other [lindex [lsearch -all -inline -not -exact [guapo::known_kits] $kit] 0]
expect_error other_kit_than_loaded {*needs Magic technology*} {pair $other [fresh_name] 1.0 0.5 2}
guapo::use_kit $kit

# PAIR ARGUMENTS
expect_error odd_fingers {*even*} {pair $kit [fresh_name] 1.0 $l_min 3}
expect_error zero_fingers {*at least 1*} {pair $kit [fresh_name] 1.0 $l_min 0}
expect_success two_fingers {pair $kit [fresh_name] 1.0 $l_min 2}
expect_error fractional_fingers {*integer*} {pair $kit [fresh_name] 1.0 $l_min 2.5}
expect_error width_below_minimum {*below the kit minimum*} {pair $kit [fresh_name] $below_w $l_min 2}
expect_success width_at_minimum {pair $kit [fresh_name] $w_min $l_min 2}
expect_error length_below_minimum {*below the kit minimum*} {pair $kit [fresh_name] 1.0 [guapo::microns [expr {[guapo::rule l_min] - 1}]] 2}
expect_error width_not_a_number {*must be a number*} {pair $kit [fresh_name] wide $l_min 2}
expect_error width_empty {*must be a number*} {pair $kit [fresh_name] {} $l_min 2}
expect_error width_off_grid {*not on the*grid*} {pair $kit [fresh_name] 1.0012 $l_min 2}
expect_error unknown_option {*unknown option*} {pair $kit [fresh_name] 1.0 $l_min 2 -flavour sweet}
expect_error unknown_type {*nmos or pmos*} {pair $kit [fresh_name] 1.0 $l_min 2 -type cmos}
expect_error unknown_common {*S or D*} {pair $kit [fresh_name] 1.0 $l_min 2 -common G}
expect_error unknown_metal1 {*full or end*} {pair $kit [fresh_name] 1.0 $l_min 2 -metal1 half}

# MIRROR ARGUMENTS
expect_error nokit_mirror {*unknown kit 'nokit'*} {mirror nokit [fresh_name] 1.0 0.5 1}
expect_success mirror_at_minimum {mirror $kit [fresh_name] $w_min $l_min 1 -ratio 2}
expect_error mirror_width_below_minimum {*below the kit minimum*} {mirror $kit [fresh_name] $below_w 0.5 1}
expect_error mirror_length_below_minimum {*below the kit minimum*} {mirror $kit [fresh_name] 1.0 [guapo::microns [expr {[guapo::rule l_min] - 1}]] 1}
expect_error mirror_width_not_a_number {*must be a number*} {mirror $kit [fresh_name] wide 0.5 1}
expect_error mirror_fingers_not_a_number {*integer*} {mirror $kit [fresh_name] 1.0 0.5 one}
expect_error mirror_ratio_not_a_number {*integer*} {mirror $kit [fresh_name] 1.0 0.5 1 -ratio many}
expect_error mirror_ratio_off_centre {ratio 1:3 with 1 reference finger gives 3 output fingers, which cannot be split evenly*} {mirror $kit [fresh_name] 1.0 0.5 1 -ratio 3}
expect_success mirror_odd_ratio_even_reference {mirror $kit [fresh_name] 1.0 0.5 2 -ratio 3}
expect_error mirror_ratio_zero {*at least 1*} {mirror $kit [fresh_name] 1.0 0.5 2 -ratio 0}
expect_error mirror_no_fingers {*at least 1*} {mirror $kit [fresh_name] 1.0 0.5 0}
expect_error mirror_unknown_type {*nmos or pmos*} {mirror $kit [fresh_name] 1.0 0.5 1 -type tgate}
expect_error mirror_unknown_option {*unknown option*} {mirror $kit [fresh_name] 1.0 0.5 1 -dummies 0}
expect_error mirror_unknown_out_side {*gate or opposite*} {mirror $kit [fresh_name] 1.0 0.5 1 -out_side below}
expect_error mirror_out_side_empty {*gate or opposite*} {mirror $kit [fresh_name] 1.0 0.5 1 -out_side {}}

# SWITCH ARGUMENTS
expect_error nokit_switch {*unknown kit 'nokit'*} {switch_device nokit [fresh_name] 1.0 0.5 1}
expect_success switch_at_minimum {switch_device $kit [fresh_name] $w_min $l_min 1}
expect_error switch_width_below_minimum {*below the kit minimum*} {switch_device $kit [fresh_name] $below_w $l_min 1}
expect_error switch_length_below_minimum {*below the kit minimum*} {switch_device $kit [fresh_name] 1.0 [guapo::microns [expr {[guapo::rule l_min] - 1}]] 1}
expect_error switch_length_not_a_number {*must be a number*} {switch_device $kit [fresh_name] 1.0 short 1}
expect_error switch_width_off_grid {*not on the*grid*} {switch_device $kit [fresh_name] 1.0012 $l_min 1}
expect_error switch_no_fingers {*at least 1*} {switch_device $kit [fresh_name] 1.0 $l_min 0}
expect_error switch_unknown_type {*nmos or pmos or tgate*} {switch_device $kit [fresh_name] 1.0 $l_min 1 -type cmos}
expect_error tgate_width_below_minimum {*below the kit minimum*} {switch_device $kit [fresh_name] $below_w $l_min 1 -type tgate}

# DECAP ARGUMENTS
lassign [decap_box $kit 2.0 2.0 1 1] smallest_w smallest_h
expect_error nokit_decap {*unknown kit 'nokit'*} {decap nokit [fresh_name] 10.0 10.0}
expect_error nokit_decap_box {*unknown kit 'nokit'*} {decap_box nokit 5.0 5.0 1 1}
expect_success decap_at_smallest_box {decap $kit [fresh_name] $smallest_w $smallest_h -w 2.0 -l 2.0}
expect_error decap_box_too_narrow {*smaller than the smallest box*} {decap $kit [fresh_name] [guapo::microns [expr {[guapo::grid_units $smallest_w] - 1}]] $smallest_h -w 2.0 -l 2.0}
expect_error decap_box_too_low {*smaller than the smallest box*} {decap $kit [fresh_name] $smallest_w [guapo::microns [expr {[guapo::grid_units $smallest_h] - 1}]] -w 2.0 -l 2.0}
expect_error decap_finger_below_minimum {*below the kit minimum*} {decap $kit [fresh_name] 10.0 10.0 -w $below_w}
expect_error decap_length_below_minimum {*below the kit minimum*} {decap $kit [fresh_name] 10.0 10.0 -l [guapo::microns [expr {[guapo::rule l_min] - 1}]]}
expect_error decap_box_not_a_number {*must be a number*} {decap $kit [fresh_name] wide 10.0}
expect_error decap_box_off_grid {*not on the*grid*} {decap $kit [fresh_name] 10.0012 10.0}
expect_error decap_unknown_option {*unknown option*} {decap $kit [fresh_name] 10.0 10.0 -fingers 4}
expect_error decap_box_no_rows {*at least 1*} {decap_box $kit 5.0 5.0 2 0}

# NETLISTS AGAINST PARAMETERS AND EXTRACTION
proc device_lines {path} {
    set file [open $path]
    set lines [lsearch -all -inline -regexp [split [read $file] \n] {^[Xx]}]
    close $file
    return $lines
}

# Flat device count of a cell as Magic extracts it.
proc extracted_lines {name} {
    global work
    set here [pwd]
    set extraction [file join $work extraction_$name]
    file mkdir $extraction
    cd $extraction
    magic::load $name -silent
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice hierarchy off
    magic::ext2spice -o extracted.spice
    cd $here
    return [device_lines [file join $extraction extracted.spice]]
}

# Lines of subcircuit NAME only, in a file that may hold several.
proc subckt_lines {path name} {
    set file [open $path]
    set lines {}
    set inside 0
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq ".subckt"} {
            set inside [expr {[lindex $line 1] eq $name}]
        } elseif {$inside && [regexp {^[Xx]} $line]} {
            lappend lines $line
        }
    }
    close $file
    return $lines
}

foreach {fingers dummies common} {4 1 S 2 0 S 4 1 D 6 1 D} {
    set name [fresh_name]
    set case pair_f${fingers}_dummies${dummies}_$common
    pair $kit $name 1.0 $l_min $fingers -dummies $dummies -common $common
    set written [device_lines [file join $work $name.spice]]
    expect_equal ${case}_written_count [expr {2 * $fingers + 2 * $dummies}] [llength $written]
    set sizes [lsort -unique [lmap line $written {lindex [regexp -inline -nocase {[wl]=[0-9.u]+ [wl]=[0-9.u]+} $line] 0}]]
    expect_equal ${case}_written_sizes [list [format [guapo::fact size_format] 1.000 $l_min]] $sizes
    foreach device {A B} {
        set count [llength [lsearch -all -regexp $written "^X$device\[0-9\]+ "]]
        expect_equal ${case}_fingers_$device $fingers $count
    }
    expect_equal ${case}_extracted_count [llength $written] [llength [extracted_lines $name]]
}

foreach {fingers ratio type} {1 2 nmos 1 8 pmos 2 4 nmos 2 3 pmos 3 2 nmos} {
    set name [fresh_name]
    set case mirror_f${fingers}_r${ratio}_$type
    mirror $kit $name 1.0 0.5 $fingers -ratio $ratio -type $type
    set written [device_lines [file join $work $name.spice]]
    expect_equal ${case}_written_count [expr {$fingers * (1 + $ratio) + 2}] [llength $written]
    expect_equal ${case}_reference [expr {$fingers}] [llength [lsearch -all -regexp $written {^XR[0-9]+ REF REF S B }]]
    expect_equal ${case}_output [expr {$fingers * $ratio}] [llength [lsearch -all -regexp $written {^XO[0-9]+ OUT REF S B }]]
    expect_equal ${case}_dummies 2 [llength [lsearch -all -regexp $written {^XD[0-9]+ (S|OUT) B (S|OUT) B }]]
    expect_equal ${case}_extracted_count [llength $written] [llength [extracted_lines $name]]
}

# OUTPUT APART AND METAL1 AT THE STRIP ENDS
# Every extracted terminal lies on a pin's net. A strip whose local
# interconnect missed its bus would leave a net of its own.
proc extracted_nets {lines} {
    return [lsort -unique [concat {*}[lmap line $lines {lrange $line 1 4}]]]
}

foreach {fingers ratio type} {1 2 nmos 1 32 nmos 2 4 pmos} {
    set name [fresh_name]
    set case mirror_opposite_f${fingers}_r${ratio}_$type
    mirror $kit $name 1.0 0.5 $fingers -ratio $ratio -type $type -out_side opposite
    set written [device_lines [file join $work $name.spice]]
    expect_equal ${case}_reference $fingers [llength [lsearch -all -regexp $written {^XR[0-9]+ REF REF S B }]]
    expect_equal ${case}_output [expr {$fingers * $ratio}] [llength [lsearch -all -regexp $written {^XO[0-9]+ OUT REF S B }]]
    set extracted [extracted_lines $name]
    expect_equal ${case}_extracted_count [llength $written] [llength $extracted]
    expect_equal ${case}_extracted_nets {B OUT REF S} [extracted_nets $extracted]
    lassign [guapo::pin_box $name OUT] - out_y0 - -
    lassign [guapo::pin_box $name S] - s_y0 - s_y1
    lassign [guapo::pin_box $name REF] - - - ref_y1
    expect_equal ${case}_out_above_row 1 [expr {$out_y0 > [guapo::grid_units 1.0]}]
    expect_equal ${case}_source_below_row 1 [expr {$s_y1 < 0}]
    expect_equal ${case}_bar_below_source 1 [expr {$ref_y1 < $s_y0}]
}

foreach {fingers dummies} {4 1 6 0} {
    set name [fresh_name]
    set case pair_metal1_end_f${fingers}_dummies$dummies
    pair $kit $name 1.0 $l_min $fingers -dummies $dummies -metal1 end
    set written [device_lines [file join $work $name.spice]]
    set extracted [extracted_lines $name]
    expect_equal ${case}_extracted_count [llength $written] [llength $extracted]
    expect_equal ${case}_extracted_nets {B DA DB GA GB S} [extracted_nets $extracted]
}

foreach {fingers type} {1 nmos 2 pmos 4 nmos 3 tgate} {
    set name [fresh_name]
    set case switch_f${fingers}_$type
    switch_device $kit $name 1.0 $l_min $fingers -type $type
    set path [file join $work $name.spice]
    if {$type eq "tgate"} {
        expect_equal ${case}_top [list "X1 D GN S BN ${name}_nmos" "X2 D GP S BP ${name}_pmos"] [subckt_lines $path $name]
        set written [concat [subckt_lines $path ${name}_nmos] [subckt_lines $path ${name}_pmos]]
        set expected [expr {2 * $fingers}]
    } else {
        set written [device_lines $path]
        set expected $fingers
    }
    expect_equal ${case}_written_count $expected [llength $written]
    expect_equal ${case}_one_net_per_pin $expected [llength [lsearch -all -regexp $written {^XM[0-9]+ D G S B }]]
    expect_equal ${case}_extracted_count $expected [llength [extracted_lines $name]]
}

# A filler's sizes file as one line, its lines apart by semicolons.
proc read_sizes {path} {
    set file [open $path]
    set sizes [read $file]
    close $file
    return [join [split [string trim $sizes] \n] "; "]
}

foreach {finger fingers rows} {2.0 3 2 5.0 1 1 3.5 2 3} {
    set name [fresh_name]
    set case decap_f${fingers}_r$rows
    set drawn [decap $kit $name {*}[decap_box $kit $finger $finger $fingers $rows] -w $finger -l $finger]
    expect_equal ${case}_drawn "$fingers $rows" [list [dict get $drawn fingers] [dict get $drawn count]]
    set written [device_lines [file join $work $name.spice]]
    expect_equal ${case}_written_count [expr {$fingers * $rows}] [llength $written]
    set size_text [format [guapo::fact size_format] [format %.3f $finger] [format %.3f $finger]]
    expect_equal ${case}_one_net_per_pin [llength $written] [llength [lsearch -all -regexp $written "^XD\[0-9\]+ VSS VDD VSS VSS .* $size_text\$"]]
    expect_equal ${case}_sizes_file [format "decap_w %.3f; decap_l %.3f; decap_fingers %d; decap_count %d" $finger $finger $fingers $rows] \
        [read_sizes [file join $work $name.txt]]
    expect_equal ${case}_extracted_count [llength $written] [llength [extracted_lines $name]]
    set box [guapo::cell_box $name]
    expect_equal ${case}_fills_its_box [lmap value [decap_box $kit $finger $finger $fingers $rows] {guapo::grid_units $value}] \
        [list [expr {[lindex $box 2] - [lindex $box 0]}] [expr {[lindex $box 3] - [lindex $box 1]}]]
}

# A filler with single cuts holds the same devices and passes Magic's rules.
set name [fresh_name]
set drawn [decap $kit $name {*}[decap_box $kit 5.0 5.0 4 2] -w 5.0 -l 5.0 -cut_pitch 5.0]
expect_equal decap_sparse_extracted_count [expr {[dict get $drawn fingers] * [dict get $drawn count]}] [llength [extracted_lines $name]]
magic::load $name -silent
magic::select top cell
magic::drc check
magic::drc catchup
expect_equal decap_sparse_drc 0 [magic::drc list count total]

# TIE BAR
# Shapes are read back from the saved cell, in grid units, so the decision
# and the position are judged from what was drawn.
proc mag_rects {name types} {
    global work
    magic::load $name -silent
    magic::save [file join $work $name]
    set file [open [file join $work $name.mag]]
    set text [read $file]
    close $file
    if {![regexp -line {^magscale 1 2$} $text] || [guapo::fact grid] != 0.005} {
        error "$name.mag is not in 0.005 um units"
    }
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[lindex $line 0] eq "rect" && $layer in $types} {
            lappend rects [lrange $line 1 4]
        }
    }
    return $rects
}

# Connected shapes among RECTS; rectangles that share an edge or overlap
# are one shape.
proc shape_count {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    proc find {i} {
        upvar parent parent
        while {$parent($i) != $i} {
            set i $parent($i)
        }
        return $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            set x_overlap [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set y_overlap [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {($x_overlap >= 0 && $y_overlap > 0) || ($x_overlap > 0 && $y_overlap >= 0)} {
                set parent([find $i]) [find $j]
            }
        }
    }
    set roots {}
    for {set i 0} {$i < $count} {incr i} {
        lappend roots [find $i]
    }
    return [llength [lsort -unique $roots]]
}

# Tap shapes of a row, the distance between the reach origins of its end
# taps (contacts or taps, as the kit's rule measures), the top of any tap
# below the row and the lowest poly.
proc tie_geometry {name type} {
    if {$type eq "nmos"} {
        set diffusion {ndiff ndiffc nmos}
        set taps {psubdiff psubdiffcont}
        set contacts psubdiffcont
    } else {
        set diffusion {pdiff pdiffc pmos}
        set taps {nsubdiff nsubdiffcont}
        set contacts nsubdiffcont
    }
    set rows [mag_rects $name $diffusion]
    set tap_rects [mag_rects $name $taps]
    set origins [expr {[guapo::fact tie_distance_from] eq "contact" ? [mag_rects $name $contacts] : $tap_rects}]
    set row_x0 [tcl::mathfunc::min {*}[lmap rect $rows {lindex $rect 0}]]
    set row_x1 [tcl::mathfunc::max {*}[lmap rect $rows {lindex $rect 2}]]
    set left {}
    set right {}
    set bar_top {}
    foreach rect $origins {
        lassign $rect x0 y0 x1 y1
        if {$y1 <= 0} {
            continue
        }
        if {$x1 <= $row_x0} {
            lappend left $x1
        } elseif {$x0 >= $row_x1} {
            lappend right $x0
        }
    }
    foreach rect $tap_rects {
        if {[lindex $rect 3] <= 0} {
            lappend bar_top [lindex $rect 3]
        }
    }
    set poly [mag_rects $name {poly}]
    return [dict create taps [shape_count $tap_rects] \
        span [expr {[tcl::mathfunc::min {*}$right] - [tcl::mathfunc::max {*}$left]}] \
        bar_top [expr {[llength $bar_top] ? [tcl::mathfunc::max {*}$bar_top] : ""}] \
        poly_bottom [tcl::mathfunc::min {*}[lmap rect $poly {lindex $rect 1}]]]
}

# A row just inside the kit's latch-up distance has its two end taps only,
# and one step longer it has a third tap, the bar under the row.
set reach [expr {2 * [guapo::grid_units [guapo::fact tie_distance_max]]}]
lassign [guapo::device_size W 1.0 L $l_min] width length
foreach type {nmos pmos} {
    set last [guapo::last_row_without_bar $width $length 1 1 switch_order]
    foreach fingers [list $last [expr {$last + 1}]] where {inside past} {
        set name [fresh_name]
        switch_device $kit $name 1.0 $l_min $fingers -type $type
        set geometry [tie_geometry $name $type]
        set case tie_switch_${type}_$where
        if {$where eq "inside"} {
            record ${case}_span [expr {[dict get $geometry span] <= $reach}] "(span [dict get $geometry span], reach $reach)"
            expect_equal ${case}_taps 2 [dict get $geometry taps]
        } else {
            record ${case}_span [expr {[dict get $geometry span] > $reach}] "(span [dict get $geometry span], reach $reach)"
            expect_equal ${case}_taps 3 [dict get $geometry taps]

            # gate poly at the kit's least overhang, bar at the implant spacing
            set gate_rule [expr {$type eq "nmos" ? "gate_to_ptap" : "gate_to_ntap"}]
            expect_equal ${case}_least_overhang [expr {-[guapo::rule poly_endcap]}] [dict get $geometry poly_bottom]
            expect_equal ${case}_bar_at_implant_spacing [expr {-[guapo::rule $gate_rule]}] [dict get $geometry bar_top]
        }
    }
}
lassign [guapo::device_size W 1.0 L 0.5] width length
set last [guapo::last_row_without_bar $width $length 2 2 {mirror_order 1}]
foreach ratio [list $last [expr {$last + 2}]] where {inside past} {
    set name [fresh_name]
    mirror $kit $name 1.0 0.5 1 -ratio $ratio
    set geometry [tie_geometry $name nmos]
    set case tie_mirror_$where
    set inside [expr {[dict get $geometry span] <= $reach}]
    record ${case}_span [expr {$where eq "inside" ? $inside : !$inside}] "(span [dict get $geometry span], reach $reach)"
    expect_equal ${case}_taps [expr {$where eq "inside" ? 2 : 3}] [dict get $geometry taps]
}
expect_error tie_search_too_long {*already needs a tie bar*} {guapo::last_row_without_bar $width $length 200 2 {mirror_order 1}}

# RINGS
set space [lindex [ring_smallest substrate] 0]
expect_success ring_box_at_minimum {ring $kit [fresh_name] substrate [guapo::microns $space] 2.0}
expect_error ring_box_below_minimum {*smaller than*minimum*} {ring $kit [fresh_name] substrate [guapo::microns [expr {$space - 1}]] 2.0}
expect_error ring_height_below_minimum {*smaller than*minimum*} {ring $kit [fresh_name] nwell 2.0 [guapo::microns [expr {$space - 1}]]}
expect_error ring_unknown_kind {*must be substrate, nwell or deep*} {ring $kit [fresh_name] pwell 2.0 2.0}
expect_error ring_box_not_a_number {*must be a number*} {ring $kit [fresh_name] substrate 2.0 tall}
expect_error ring_box_off_grid {*not on the*grid*} {ring $kit [fresh_name] substrate 2.0012 2.0}
if {[guapo::fact deep_nwell]} {
    set deep [lindex [ring_smallest deep] 0]
    expect_success deep_ring_box_at_minimum {ring $kit [fresh_name] deep [guapo::microns $deep] [guapo::microns $deep]}
    expect_error deep_ring_box_below_minimum {*smaller than*minimum*} {ring $kit [fresh_name] deep [guapo::microns [expr {$deep - 1}]] 3.0}
} else {
    expect_error deep_ring_refused {*has no deep n-well*} {ring $kit [fresh_name] deep 4.0 4.0}
}

# SPARSE CUTS
# The least -cut_pitch is twice the pitch of a full contact row.
set least [expr {[guapo::rule cont_size] + [guapo::rule cont_space]}]
if {[guapo::has_layer local]} {
    set least [expr {max($least, [guapo::rule cont_size] + [guapo::rule local_via_space])}]
}
set least_pitch [guapo::microns [expr {2 * $least}]]
set below_pitch [guapo::microns [expr {2 * $least - 1}]]
expect_success ring_cut_pitch_at_least {ring $kit [fresh_name] substrate 4.0 3.0 -cut_pitch $least_pitch}
expect_error ring_cut_pitch_below_least {*below twice the cut pitch*} {ring $kit [fresh_name] substrate 4.0 3.0 -cut_pitch $below_pitch}
expect_error ring_cut_pitch_negative {*below twice the cut pitch*} {ring $kit [fresh_name] substrate 4.0 3.0 -cut_pitch -5.0}
expect_error ring_cut_pitch_not_a_number {*must be a number*} {ring $kit [fresh_name] substrate 4.0 3.0 -cut_pitch wide}
expect_error ring_cut_pitch_off_grid {*not on the*grid*} {ring $kit [fresh_name] substrate 4.0 3.0 -cut_pitch 5.0012}
expect_success decap_cut_pitch_at_least {decap $kit [fresh_name] $smallest_w $smallest_h -w 2.0 -l 2.0 -cut_pitch $least_pitch}
expect_error decap_cut_pitch_below_least {*below twice the cut pitch*} {decap $kit [fresh_name] $smallest_w $smallest_h -w 2.0 -l 2.0 -cut_pitch $below_pitch}
expect_error decap_cut_pitch_not_a_number {*must be a number*} {decap $kit [fresh_name] $smallest_w $smallest_h -w 2.0 -l 2.0 -cut_pitch wide}

# Cuts along a row of side CONT from 0 to END: their starts along the row.
proc cut_starts {end pitch cont smallest {vertical 0}} {
    set row [expr {$vertical ? [list 0 0 $cont $end] : [list 0 0 $end $cont]}]
    set index [expr {$vertical ? 1 : 0}]
    return [lmap cut [guapo::spread_cuts $row $pitch $cont $smallest] {lindex $cut $index}]
}

# Largest gap between the starts of neighbouring cuts.
proc widest_gap {starts} {
    set widest 0
    foreach a [lrange $starts 0 end-1] b [lrange $starts 1 end] {
        set widest [expr {max($widest, $b - $a)}]
    }
    return $widest
}

set cont [guapo::rule cont_size]
set pitch [expr {4 * $least}]
expect_equal spread_full_row [list [list 0 0 100 $cont]] [guapo::spread_cuts [list 0 0 100 $cont] 0 $cont $least]
set starts [cut_starts [expr {3 * $pitch + $cont}] $pitch $cont $least]
expect_equal spread_span_of_three_pitches [list 0 $pitch [expr {2 * $pitch}] [expr {3 * $pitch}]] $starts
set starts [cut_starts [expr {3 * $pitch + $cont + 1}] $pitch $cont $least]
expect_equal spread_one_step_past_three_pitches 5 [llength $starts]
record spread_ends_at_the_row_end [expr {[lindex $starts end] == 3 * $pitch + 1}] "(last cut at [lindex $starts end])"
record spread_gaps_within_pitch [expr {[widest_gap $starts] <= $pitch}] "(widest gap [widest_gap $starts])"
set starts [cut_starts [expr {3 * $pitch + $cont + 1}] $pitch $cont $least 1]
expect_equal spread_vertical_row 5 [llength $starts]
expect_equal spread_at_least [list 0 $least] [cut_starts [expr {$least + $cont}] $pitch $cont $least]
expect_equal spread_below_least [list [expr {($least - 1) / 2}]] [cut_starts [expr {$least - 1 + $cont}] $pitch $cont $least]

# RING DRC
# Magic's rules at the smallest boxes of each kind, on a narrow box and on
# a box whose corner cuts once came too close, with full rows and with
# single cuts.
set lowest [guapo::microns $space]
set cases [list ring_drc_lowest substrate $lowest $lowest {} ring_drc_lowest_nwell nwell $lowest $lowest {} \
    ring_drc_narrow substrate 2.0 $lowest {} ring_drc_corners nwell 6.245 4.4 {} \
    ring_drc_sparse_lowest substrate $lowest $lowest [list -cut_pitch $least_pitch] \
    ring_drc_sparse_corners nwell 6.245 4.4 [list -cut_pitch $least_pitch] \
    ring_drc_sparse_wide substrate 20.0 6.0 {-cut_pitch 5.0}]
if {[guapo::fact deep_nwell]} {
    lappend cases ring_drc_lowest_deep deep [guapo::microns $deep] [guapo::microns $deep] {}
    lappend cases ring_drc_sparse_deep deep [guapo::microns $deep] [guapo::microns $deep] {-cut_pitch 5.0}
}
foreach {case kind w h options} $cases {
    set name [fresh_name]
    if {[catch {ring $kit $name $kind $w $h {*}$options} message]} {
        record $case 0 "($message)"
        continue
    }
    magic::load $name -silent
    magic::select top cell
    magic::drc check
    magic::drc catchup
    expect_equal $case 0 [magic::drc list count total]
}

set name [fresh_name]
ring $kit $name substrate 2.0 2.0
expect_equal ring_netlist_ports ".subckt $name VSS" [lindex [split [read [set file [open [file join $work $name.spice]]]] \n] 0]
close $file

# VCO SIZES IN THE SWEEP
# The sweep must hold the tail mirror and injection device that the sizes
# file asks for, at its sizes.
source [file join $root design $kit sizes.tcl]
proc size_name {microns} {
    return [string map {. p} [format %.2f $microns]]
}
set layouts [file join $root build layout $kit]
set size_text [format [guapo::fact size_format] [format %.3f $::mirror_w] [format %.3f $::mirror_l]]
set name mirror_nmos_w[size_name $::mirror_w]_r[expr {$::mirror_output_fingers / $::mirror_reference_fingers}]
set path [file join $layouts $name.spice]
if {[file exists $path]} {
    set written [device_lines $path]
    expect_equal vco_mirror_reference $::mirror_reference_fingers [llength [lsearch -all -regexp $written "^XR\[0-9\]+ REF REF S B .* $size_text\$"]]
    expect_equal vco_mirror_output $::mirror_output_fingers [llength [lsearch -all -regexp $written "^XO\[0-9\]+ OUT REF S B .* $size_text\$"]]
} else {
    record vco_mirror_in_sweep 0 "(no $path)"
}
set size_text [format [guapo::fact size_format] [format %.3f $::injection_w] [format %.3f $::injection_l]]
set name switch_${::injection_type}_w[size_name $::injection_w]_f$::injection_fingers
set path [file join $layouts $name.spice]
if {[file exists $path]} {
    set written [device_lines $path]
    expect_equal vco_injection_switch $::injection_fingers [llength [lsearch -all -regexp $written "^XM\[0-9\]+ D G S B [guapo::fact $::injection_type] $size_text\$"]]
} else {
    record vco_injection_switch_in_sweep 0 "(no $path)"
}

set name decap_l[size_name $::decap_l]_r${::decap_count}_f$::decap_fingers
set path [file join $layouts $name.txt]
if {[file exists $path]} {
    expect_equal vco_decap [format "decap_w %.3f; decap_l %.3f; decap_fingers %d; decap_count %d" $::decap_w $::decap_l $::decap_fingers $::decap_count] \
        [read_sizes $path]
} else {
    record vco_decap_in_sweep 0 "(no $path)"
}

# SWEEP AGAINST SIGN-OFF CONFIGURATION
proc toml_cells {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {\ncells = \[([^\]]*)\]} $text -> list]} {
        error "no cell list in $path"
    }
    return [lsort [regexp -all -inline {[A-Za-z0-9_]+} $list]]
}

set built_list [file join $root build layout $kit cells.txt]
if {[file exists $built_list]} {
    set file [open $built_list]
    set built [lsort [split [string trim [read $file]] \n]]
    close $file
    expect_equal sweep_equals_configuration $built [toml_cells [file join $root signoff primitives_$kit.toml]]
} else {
    record sweep_equals_configuration 0 "(no $built_list: run make layout first)"
}

harness_close
quit -noprompt
