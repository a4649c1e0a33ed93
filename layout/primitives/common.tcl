namespace eval guapo {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit ""
    variable facts
    variable layers
    variable rules
    variable rulenames
    variable netlist_dir .
    variable ports_of_cell {}
    variable pin_boxes
}

# KIT LOADING

proc guapo::known_kits {} {
    variable root
    set names {}
    foreach path [glob -nocomplain -directory [file join $root kits] *.tcl] {
        lappend names [file rootname [file tail $path]]
    }
    return [lsort $names]
}

# Reads a kit file without looking at Magic's technology.
proc guapo::load_kit {name} {
    variable root
    variable kit
    if {$name ni [known_kits]} {
        error "unknown kit '$name': known kits are [join [known_kits] {, }]"
    }
    if {$kit ne $name} {
        variable facts
        variable layers
        variable rules
        variable rulenames
        array unset facts
        array unset layers
        array unset rules
        array unset rulenames
        set kit ""
        namespace eval ::guapo [list source [file join $root kits $name.tcl]]
        set kit $name
    }
    return $name
}

proc guapo::use_kit {name} {
    load_kit $name
    if {[info commands ::magic::tech] ne ""} {
        set loaded [magic::tech name]
        if {$loaded ne [fact tech]} {
            error "kit '$name' needs Magic technology [fact tech], but $loaded is loaded"
        }
    }
    return $name
}

proc guapo::kit_of_technology {technology} {
    foreach name [known_kits] {
        load_kit $name
        if {[fact tech] eq $technology} {
            return $name
        }
    }
    error "no kit file matches Magic technology $technology"
}

# Called from kits/*.tcl.
proc guapo::define_fact {key value} {
    variable facts
    set facts($key) $value
}

proc guapo::define_layer {role magic_type} {
    variable layers
    set layers($role) $magic_type
}

proc guapo::define_rule {role rulename value} {
    variable rules
    variable rulenames
    set rules($role) $value
    set rulenames($role) $rulename
}

proc guapo::has_fact {key} {
    variable facts
    return [info exists facts($key)]
}

proc guapo::fact {key} {
    variable facts
    variable kit
    if {![info exists facts($key)]} {
        error "kit '$kit' has no fact '$key'"
    }
    return $facts($key)
}

proc guapo::has_layer {role} {
    variable layers
    return [expr {[info exists layers($role)] && $layers($role) ne ""}]
}

proc guapo::layer {role} {
    variable layers
    variable kit
    if {![has_layer $role]} {
        error "kit '$kit' has no layer '$role'"
    }
    return $layers($role)
}

# A rule value in grid units.
proc guapo::rule {role} {
    variable rules
    variable kit
    if {![info exists rules($role)]} {
        error "kit '$kit' has no rule '$role'"
    }
    return [grid_units $rules($role)]
}

proc guapo::rulename {role} {
    variable rulenames
    return $rulenames($role)
}

# UNITS

# Microns to grid units; a value off the grid is refused.
proc guapo::grid_units {microns} {
    set grid [fact grid]
    set units [expr {round(double($microns) / $grid)}]
    if {abs($units * $grid - $microns) > 1e-9} {
        error "$microns um is not on the [fact grid] um grid of kit [fact name]"
    }
    return $units
}

# Square microns to square grid units.
proc guapo::area_units {square_microns} {
    set grid [fact grid]
    return [expr {round($square_microns / $grid / $grid)}]
}

proc guapo::microns {units} {
    return [format %.3f [expr {$units * [fact grid]}]]
}

proc guapo::check_number {what value} {
    if {![string is double -strict $value]} {
        error "$what must be a number, got '$value'"
    }
}

proc guapo::check_integer {what value} {
    if {![string is integer -strict $value]} {
        error "$what must be an integer, got '$value'"
    }
}

# A device's width and length in grid units, each a number on the grid and
# at least the kit minimum. The names are those of the caller's arguments.
proc guapo::device_size {w_name w l_name l} {
    check_number $w_name $w
    check_number $l_name $l
    set width [grid_units $w]
    set length [grid_units $l]
    if {$width < [rule w_min]} {
        error "$w_name $w um is below the kit minimum of [microns [rule w_min]] um ([rulename w_min])"
    }
    if {$length < [rule l_min]} {
        error "$l_name $l um is below the kit minimum of [microns [rule l_min]] um ([rulename l_min])"
    }
    return [list $width $length]
}

# The span from LOW to HIGH, grown evenly to at least LENGTH.
proc guapo::grow {low high length} {
    set short [expr {$length - ($high - $low)}]
    if {$short > 0} {
        set low [expr {$low - ($short + 1) / 2}]
        set high [expr {$high + ($short + 1) / 2}]
    }
    return [list $low $high]
}

# DRAWING

# The port list fixes the port numbers of the pins drawn later.
proc guapo::new_cell {name ports} {
    variable ports_of_cell
    set ports_of_cell $ports
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        error "cell $name exists already"
    }
    magic::load $name -silent
    magic::box 0 0 0 0
}

# A cell's bounding box in grid units.
proc guapo::cell_box {cell} {
    magic::load $cell -silent
    magic::select top cell
    set saved [lindex [magic::units] 0]
    magic::units microns
    set box [lmap value [magic::box values] {grid_units $value}]
    magic::units $saved
    return $box
}

proc guapo::box_at {x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty box ($x0 $y0 $x1 $y1)"
    }
    magic::box [microns $x0]um [microns $y0]um [microns $x1]um [microns $y1]um
}

proc guapo::paint {role x0 y0 x1 y1} {
    box_at $x0 $y0 $x1 $y1
    magic::paint [layer $role]
}

# A labelled port on metal
proc guapo::pin {name role x0 y0 x1 y1} {
    variable ports_of_cell
    variable pin_boxes
    set index [lsearch -exact $ports_of_cell $name]
    if {$index < 0} {
        error "pin $name is not among the ports $ports_of_cell"
    }
    box_at $x0 $y0 $x1 $y1
    magic::label $name FreeSans 0.1 0 0 0 center [layer $role]
    magic::port make [expr {$index + 1}]
    set pin_boxes([magic::cellname list self],$name) [list $x0 $y0 $x1 $y1]
}

# Where a drawn cell has its pin, in grid units of the cell.
proc guapo::pin_box {cell name} {
    variable pin_boxes
    if {![info exists pin_boxes($cell,$name)]} {
        error "cell $cell has no pin $name"
    }
    return $pin_boxes($cell,$name)
}

# A second label on a net that is already a port.
proc guapo::label {name role x0 y0 x1 y1} {
    box_at $x0 $y0 $x1 $y1
    magic::label $name FreeSans 0.1 0 0 0 center [layer $role]
}

# Diffusion contact column with its stack up to metal1. The box is the
# contact area; the caller draws metal1 over it.
proc guapo::contact_stack {contact x0 y0 x1 y1} {
    paint $contact $x0 $y0 $x1 $y1
    if {[has_layer local]} {
        set extend [rule local_encl_cont_end]
        paint local $x0 [expr {$y0 - $extend}] $x1 [expr {$y1 + $extend}]
        paint local_via $x0 $y0 $x1 $y1
    }
}

# Cuts of a contact row: the row itself, or with a PITCH in grid units
# single cuts of side CONT at most PITCH apart, the first and last at the
# row's ends. A row too short for two cuts at the cut pitch SMALLEST gets
# one at its centre.
proc guapo::spread_cuts {row pitch cont smallest} {
    if {$pitch == 0} {
        return [list $row]
    }
    lassign $row x0 y0 x1 y1
    set horizontal [expr {$x1 - $x0 > $y1 - $y0}]
    set start [expr {$horizontal ? $x0 : $y0}]
    set span [expr {($horizontal ? $x1 : $y1) - $start - $cont}]
    set gaps [expr {int(ceil(double($span) / $pitch))}]
    if {$span < $smallest} {
        set start [expr {$start + $span / 2}]
        set gaps 0
    }
    set cuts {}
    for {set k 0} {$k <= $gaps} {incr k} {
        set at [expr {$gaps ? $start + ($k * $span) / $gaps : $start}]
        if {$horizontal} {
            lappend cuts [list $at $y0 [expr {$at + $cont}] $y1]
        } else {
            lappend cuts [list $x0 $at $x1 [expr {$at + $cont}]]
        }
    }
    return $cuts
}

# Poly contact pad with its stack up to metal1; returns the metal1 pad.
proc guapo::poly_contact {x0 y0} {
    set size [rule cont_size]
    set x1 [expr {$x0 + $size}]
    set y1 [expr {$y0 + $size}]
    set encl [rule poly_encl_cont]
    set encl_end [rule poly_encl_cont_end]
    paint poly [expr {$x0 - $encl_end}] [expr {$y0 - $encl}] [expr {$x1 + $encl_end}] [expr {$y1 + $encl}]
    paint poly_contact $x0 $y0 $x1 $y1
    if {[has_layer local]} {
        set extend [rule local_encl_cont_end]
        set side [rule diff_encl_cont]
        paint local [expr {$x0 - $extend}] [expr {$y0 - $side}] [expr {$x1 + $extend}] [expr {$y1 + $side}]
        paint local_via $x0 $y0 $x1 $y1
    }
    set pad [metal1_pad_extension]
    set box [list [expr {$x0 - $pad}] [expr {$y0 - $pad}] [expr {$x1 + $pad}] [expr {$y1 + $pad}]]
    paint metal1 {*}$box
    return $box
}

# Metal1 margin around a contact so that the pad meets the enclosure and
# minimum-area rules.
proc guapo::metal1_pad_extension {} {
    set size [rule cont_size]
    set extension [rule m1_encl_cont_end]
    set area [expr {[fact m1_area_min] / [fact grid] / [fact grid]}]
    while {($size + 2 * $extension) ** 2 < $area} {
        incr extension
    }
    return $extension
}

# Shortest tap of the given width that meets the minimum tap area and, on
# a kit that gives implant_area_min, the minimum area of the implant grown
# around it. Other kits leave the implant's area to Magic.
proc guapo::tap_length_min {width} {
    set length [expr {int(ceil(double([area_units [fact tap_area_min]]) / $width))}]
    if {[has_fact implant_area_min]} {
        set grow [expr {2 * [rule implant_encl_tap]}]
        set implant [expr {int(ceil(double([area_units [fact implant_area_min]]) / ($width + $grow))) - $grow}]
        set length [expr {max($length, $implant)}]
    }
    return $length
}

# Via1 box on a metal1 strip crossing a metal2 bus; Magic's via1 type is
# drawn either as the cut alone or with its metal enclosure.
proc guapo::via1_at {x0 y0 x1 y1} {
    paint via1 $x0 $y0 $x1 $y1
}

# Width of a drawn via1 and how far metal1 must run past it at a strip's end.
proc guapo::via1_sizes {} {
    set via [rule via1_size]
    if {[fact via1_drawn_with_enclosure]} {
        return [list [expr {$via + 2 * [rule m1_encl_via1]}] [expr {[rule m1_encl_via1_end] - [rule m1_encl_via1]}]]
    }
    return [list $via [rule m1_encl_via1_end]]
}

# NETLIST

proc guapo::netlist_path {name} {
    variable netlist_dir
    file mkdir $netlist_dir
    return [file join $netlist_dir $name.spice]
}

proc guapo::device_line {name model drain gate source bulk width length} {
    return [format "X%s %s %s %s %s %s [fact size_format]" \
        $name $drain $gate $source $bulk $model [microns $width] [microns $length]]
}

proc guapo::write_subckt {name ports lines} {
    set path [netlist_path $name]
    set out [open $path w]
    puts $out ".subckt $name [join $ports { }]"
    foreach line $lines {
        puts $out $line
    }
    puts $out ".ends $name"
    close $out
    return $path
}

# OPTIONS

# Parses -key value pairs against a dict of defaults.
proc guapo::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options must come in pairs: $arguments"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name] || [string index $key 0] ne "-"} {
            error "unknown option '$key': expected [join [lmap k [dict keys $defaults] {string cat - $k}] {, }]"
        }
        dict set result $name $value
    }
    return $result
}
