source [file join [file dirname [info script]] row.tcl]

# Multi-finger switch. The proc is not called switch because that is Tcl's
# own command. A switch is one device of FINGERS fingers, sources and
# drains alternating from a source strip at the left end, with every gate
# on the bar above the row. A transmission gate (-type tgate) places an
# NMOS and a PMOS switch of the same size side by side on shared D and S
# buses, with their gates and bodies brought out apart.
proc switch_device {kit name w l fingers args} {
    guapo::use_kit $kit
    set option [guapo::options {type nmos} $args]
    set type [dict get $option type]
    lassign [guapo::check_device $w $l $fingers $type {nmos pmos tgate}] width length
    if {$type eq "tgate"} {
        return [transmission_gate $kit $name $w $l $fingers]
    }

    # DRAWING
    lassign [switch_order $fingers] gates strips
    guapo::new_cell $name {D G S B}
    set row [guapo::device_row $type $width $length $gates $strips {S D} G]
    guapo::pin G metal1 {*}[dict get $row bar]
    foreach net {S D} {
        guapo::pin $net metal2 {*}[dict get $row buses $net]
    }
    set taps [guapo::row_taps $type $width [dict get $row row_end] $length {} [dict get $row floor]]
    guapo::pin B metal1 {*}[lindex $taps 0]
    guapo::label B metal1 {*}[lindex $taps 1]

    # NETLIST
    set model [guapo::fact $type]
    set lines {}
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend lines [guapo::device_line M$k $model D G S B $width $length]
    }
    guapo::write_subckt $name {D G S B} $lines
    return $name
}

# Gates and strip nets of a switch row.
proc switch_order {fingers} {
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? "D" : "S"}]
    }
    return [list [lrepeat $fingers G] $strips]
}

proc transmission_gate {kit name w l fingers} {
    set halves [list ${name}_nmos ${name}_pmos]
    foreach half $halves type {nmos pmos} {
        switch_device $kit $half $w $l $fingers -type $type
        set box($type) [guapo::cell_box $half]
    }

    # The halves share their y placement, so their buses line up.
    set clearance [expr {max([guapo::rule nwell_to_ptap], [guapo::rule nwell_to_ndiff], [guapo::rule diff_space],
        [guapo::rule m1_space], [guapo::rule m2_space], [guapo::rule poly_space])}]
    set offset [expr {[lindex $box(nmos) 2] + $clearance - [lindex $box(pmos) 0]}]
    set ports {D GN GP S BN BP}
    guapo::new_cell $name $ports
    magic::getcell ${name}_nmos child 0 0 parent 0um 0um
    magic::getcell ${name}_pmos child 0 0 parent [guapo::microns $offset]um 0um

    # SHARED BUSES AND PINS
    foreach net {D S} {
        lassign [guapo::pin_box ${name}_nmos $net] x0 y0
        lassign [guapo::pin_box ${name}_pmos $net] - - x1 y1
        set x1 [expr {$x1 + $offset}]
        guapo::paint metal2 $x0 $y0 $x1 $y1
        guapo::pin $net metal2 $x0 $y0 $x1 $y1
    }
    foreach {pin half net} [list GN ${name}_nmos G GP ${name}_pmos G BN ${name}_nmos B BP ${name}_pmos B] {
        lassign [guapo::pin_box $half $net] x0 y0 x1 y1
        if {$half eq "${name}_pmos"} {
            set x0 [expr {$x0 + $offset}]
            set x1 [expr {$x1 + $offset}]
        }
        guapo::paint metal1 $x0 $y0 $x1 $y1
        guapo::pin $pin metal1 $x0 $y0 $x1 $y1
    }

    # NETLIST
    set text ""
    foreach half $halves {
        set file [open [guapo::netlist_path $half]]
        append text [read $file]
        close $file
    }
    set file [open [guapo::netlist_path $name] w]
    puts -nonewline $file $text
    puts $file ".subckt $name [join $ports { }]"
    puts $file "X1 D GN S BN ${name}_nmos"
    puts $file "X2 D GP S BP ${name}_pmos"
    puts $file ".ends $name"
    close $file
    return $name
}
