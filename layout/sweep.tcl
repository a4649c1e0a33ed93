source [file join [file dirname [info script]] primitives pair.tcl]
source [file join [file dirname [info script]] primitives ring.tcl]
source [file join [file dirname [info script]] primitives mirror.tcl]
source [file join [file dirname [info script]] primitives switch.tcl]
source [file join [file dirname [info script]] primitives decap.tcl]
source [file join [file dirname [info script]] pair_bench.tcl]
source [file join [file dirname [info script]] primitive_benches.tcl]

set kit [guapo::kit_of_technology [magic::tech name]]
guapo::use_kit $kit
source [file join $guapo::root design $kit sizes.tcl]
set out [file join $guapo::root build layout $kit]
set bench_dir [file join $guapo::root build benches $kit]
file mkdir $out $bench_dir
set guapo::netlist_dir $out
set cells {}

# Microns as a name part, 0.42 -> 0p42
proc size_name {microns} {
    return [string map {. p} [format %.2f $microns]]
}

proc write_cell {name} {
    global out cells
    magic::gds write [file join $out $name.gds]
    lappend cells $name
}

# PAIRS
set w_min [guapo::microns [guapo::rule w_min]]
set l_min [guapo::microns [guapo::rule l_min]]
set l_double [guapo::microns [expr {2 * [guapo::rule l_min]}]]
set pairs {}
foreach type {nmos pmos} common {S D} {
    foreach w [list $w_min 1.0 2.0] {
        foreach fingers {2 4 6} {
            set name pair_${type}_w[size_name $w]_f$fingers
            pair $kit $name $w $l_min $fingers -type $type -common $common
            write_cell $name
            lappend pairs $name $type $common
        }
    }
}
set name pair_nmos_w1p00_l[size_name $l_double]_f2_bare
pair $kit $name 1.0 $l_double 2 -type nmos -dummies 0
write_cell $name
lappend pairs $name nmos S
set name pair_pmos_w1p00_l[size_name $l_double]_f4_source
pair $kit $name 1.0 $l_double 4 -type pmos -common S
write_cell $name
lappend pairs $name pmos S

# RINGS
# A ring alone holds no device, so every swept ring encloses a pair and is
# signed off with it; the pair's body reaches the ring through the well.
# Without a box the ring keeps the clearance around the pair; a given box
# in microns is named in the cell and holds the pair at its centre.
proc ring_around {kind pair {box {}}} {
    global kit out
    set name ring_${kind}_$pair
    lassign [guapo::cell_box $pair] x0 y0 x1 y1
    set clearance [expr {max([guapo::rule diff_space], [guapo::rule nwell_to_ndiff], [guapo::rule m1_space], [guapo::rule m2_space])}]
    set width [expr {$x1 - $x0 + 2 * $clearance}]
    set height [expr {$y1 - $y0 + 2 * $clearance}]
    if {[llength $box]} {
        set name ring_${kind}_[string map {. p} [format %.3fx%.3f {*}$box]]
        lassign [lmap value $box {guapo::grid_units $value}] box_width box_height
        if {$box_width < $width || $box_height < $height} {
            error "box [join $box { x }] um is too small for $pair"
        }
        set width $box_width
        set height $box_height
    }
    ring $kit guard_$name $kind [guapo::microns $width] [guapo::microns $height]
    set net [expr {$kind eq "substrate" ? "VSS" : "VDD"}]

    guapo::new_cell $name [list $net]
    magic::box 0 0 0 0
    magic::getcell guard_$name child 0 0 parent 0um 0um
    set dx [expr {($width - $x1 + $x0) / 2 - $x0}]
    set dy [expr {($height - $y1 + $y0) / 2 - $y0}]
    magic::getcell $pair child 0 0 parent [guapo::microns $dx]um [guapo::microns $dy]um
    set box [guapo::pin_box guard_$name $net]
    guapo::paint metal1 {*}$box
    guapo::pin $net metal1 {*}$box

    # the pair's own nets stay internal; its body is the ring's net except
    # inside a deep n-well, where it is the isolated p-well
    set source [open [guapo::netlist_path $pair]]
    set text [read $source]
    close $source
    set ports [lrange [lindex [split $text \n] 0] 2 end]
    set body [expr {$kind eq "deep" ? "well" : $net}]
    set nets [lmap port $ports {expr {$port eq "B" ? $body : [string tolower $port]}}]
    set netlist [open [guapo::netlist_path $name] w]
    puts -nonewline $netlist $text
    puts $netlist ".subckt $name $net"
    puts $netlist "X1 [join $nets { }] $pair"
    puts $netlist ".ends $name"
    close $netlist
    write_cell $name
}

# Each kind closes around the smallest pair and the widest many-finger
# pairs, then around the smallest pair in larger boxes. Those sizes are off
# the 0.01 um grid. Side rows kept only the licon spacing from the corners
# would break mcon.2 there on SKY130, at the first two boxes in substrate
# and n-well rings and at the last two in deep rings.
set ring_kinds {substrate nmos nwell pmos}
if {[guapo::fact deep_nwell]} {
    lappend ring_kinds deep nmos
}
set ring_boxes {{6.245 4.400} {6.265 5.140} {6.090 4.665} {7.395 3.950}}
foreach {kind type} $ring_kinds {
    set smallest pair_${type}_w[size_name $w_min]_f2
    foreach pair [list $smallest pair_${type}_w1p00_f6 pair_${type}_w2p00_f4 pair_${type}_w2p00_f6] {
        ring_around $kind $pair
    }
    foreach box $ring_boxes {
        ring_around $kind $smallest $box
    }
}

# MIRRORS
# At the VCO's mirror length, from the kit's narrowest finger to the VCO's
# own, up to the VCO's 1:2N with one reference finger. The mirrors of two
# reference fingers share one diffusion with the output.
set mirror_l $::mirror_l
set vco_ratio [expr {$::mirror_output_fingers / $::mirror_reference_fingers}]
set mirrors {}
foreach type {nmos pmos} {
    foreach w [list $w_min 1.0 $::mirror_w] {
        foreach ratio [list 2 8 $vco_ratio] {
            set name mirror_${type}_w[size_name $w]_r$ratio
            mirror $kit $name $w $mirror_l 1 -type $type -ratio $ratio
            write_cell $name
            lappend mirrors $name $type $ratio $w
        }
    }
    set name mirror_${type}_w1p00_f2_r4
    mirror $kit $name 1.0 $mirror_l 2 -type $type -ratio 4
    write_cell $name
    lappend mirrors $name $type 4 2.0
}

# SWITCHES
# At the kit's minimum length, the injection device's, from the narrowest
# finger to the injection device's own.
set switches {}
foreach type {nmos pmos} {
    foreach w [list $w_min 1.0 $::injection_w] {
        foreach fingers {1 2 4} {
            set name switch_${type}_w[size_name $w]_f$fingers
            switch_device $kit $name $w $l_min $fingers -type $type
            write_cell $name
            lappend switches $name $type [expr {$w * $fingers}]
        }
    }
}
foreach {w fingers} [list $w_min 2 1.0 1 1.0 2 1.0 4 $::injection_w 2] {
    set name switch_tgate_w[size_name $w]_f$fingers
    switch_device $kit $name $w $l_min $fingers -type tgate
    write_cell $name
    lappend switches $name tgate [expr {$w * $fingers}]
}

# TIE BAR BOUNDARIES
# The longest row that needs no tie bar and the first that needs one, for
# a switch of each type at the injection device's size and for the VCO's
# tail mirror with one reference finger. A boundary cell that the sweep
# holds already is not drawn twice.
foreach type {nmos pmos} {
    lassign [guapo::device_size W $::injection_w L $l_min] width length
    set last [guapo::last_row_without_bar $width $length 1 1 switch_order]
    foreach fingers [list $last [expr {$last + 1}]] {
        set name switch_${type}_w[size_name $::injection_w]_f$fingers
        if {$name in $cells} {
            continue
        }
        switch_device $kit $name $::injection_w $l_min $fingers -type $type
        write_cell $name
        lappend switches $name $type [expr {$::injection_w * $fingers}]
    }
}
lassign [guapo::device_size W $::mirror_w L $mirror_l] width length
set last [guapo::last_row_without_bar $width $length 2 2 {mirror_order 1}]
foreach ratio [list $last [expr {$last + 2}]] {
    set name mirror_nmos_w[size_name $::mirror_w]_r$ratio
    if {$name in $cells} {
        continue
    }
    mirror $kit $name $::mirror_w $mirror_l 1 -type nmos -ratio $ratio
    write_cell $name
    lappend mirrors $name nmos $ratio $::mirror_w
}

# DECAP FILLERS
# Square fingers of the VCO's size at 1, 2 and 4 fingers times 1, 2 and 4
# rows, two fillers of 3.5 um fingers, one of 2 um fingers, and a box grown
# past its smallest size, whose spare room is left empty.
set decaps {}
proc decap_cell {name box w l} {
    global kit decaps
    decap $kit $name {*}$box -w $w -l $l
    write_cell $name
    lappend decaps $name [expr {[lindex $box 0] * [lindex $box 1]}]
}
foreach fingers {1 2 4} {
    foreach rows {1 2 4} {
        decap_cell decap_l[size_name $::decap_l]_r${rows}_f$fingers \
            [decap_box $kit $::decap_w $::decap_l $fingers $rows] $::decap_w $::decap_l
    }
}
foreach {finger rows fingers} {3.5 1 1 3.5 3 2 2.0 2 3} {
    decap_cell decap_l[size_name $finger]_r${rows}_f$fingers [decap_box $kit $finger $finger $fingers $rows] $finger $finger
}
lassign [decap_box $kit $::decap_w $::decap_l 2 2] width height
set box [list [format %.3f [expr {$width + 0.645}]] [format %.3f [expr {$height + 0.455}]]]
decap_cell decap_[string map {. p} [join $box x]] $box $::decap_w $::decap_l

# BENCHES
# The mirrors' reference carries the VCO's density, half of IBIAS in one
# reference finger of the VCO's mirror, at each end of the bias range.
pair_bench_write [file join $bench_dir pairs.spice] $pairs
set ends {}
foreach {label ibias} [list min $::ibias_min max $::ibias_max] {
    lappend ends $label [expr {$ibias / 2 / ($::mirror_w * $::mirror_reference_fingers)}]
}
mirror_bench_write [file join $bench_dir mirrors.spice] $mirrors $ends
switch_bench_write [file join $bench_dir switches.spice] $switches
decap_bench_write [file join $bench_dir decaps.spice] $decaps

# CELL LIST
set list [open [file join $out cells.txt] w]
puts $list [join $cells \n]
close $list
quit -noprompt
