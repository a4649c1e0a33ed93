source [file join [file dirname [info script]] row.tcl]

# Common-centroid pair, gates in ABBA order along x. The strips between an
# A and a B gate carry the common net (S, or D with -common D); the other
# strips carry the device's own net. A gates are strapped by a poly bar
# above the row and B gates by one below it, so the routing of A is the
# mirror image of the routing of B.
proc pair {kit name w l fingers args} {
    guapo::use_kit $kit
    set option [guapo::options {type nmos common S dummies 1} $args]
    set type [dict get $option type]
    set common [dict get $option common]
    set dummies [dict get $option dummies]

    # CHECKS
    lassign [guapo::device_size W $w L $l] width length
    guapo::check_integer FINGERS $fingers
    if {$type ni {nmos pmos}} {
        error "type must be nmos or pmos, got '$type'"
    }
    if {$common ni {S D}} {
        error "common must be S or D, got '$common'"
    }
    if {$dummies ni {0 1}} {
        error "dummies must be 0 or 1, got '$dummies'"
    }
    if {$fingers < 2 || $fingers % 2} {
        error "FINGERS must be even and at least 2 for ABBA order, got $fingers"
    }

    # NETS
    if {$common eq "S"} {
        set net(common) S
        set net(A) DA
        set net(B) DB
        set ports {GA GB DA DB S B}
    } else {
        set net(common) D
        set net(A) SA
        set net(B) SB
        set ports {GA GB D SA SB B}
    }

    # GATE ORDER
    # A shared-drain pair with FINGERS a multiple of 4 uses units of two
    # fingers around an own source strip (AABBBBAA), so both sources see the
    # same strips. Otherwise the units are single fingers, every common strip
    # serves one A and one B finger, and A keeps the two end strips.
    set unit [expr {$common eq "D" && $fingers % 4 == 0 ? 2 : 1}]
    set gates {}
    if {$dummies} {
        lappend gates X
    }
    for {set i 0} {$i < $fingers / (2 * $unit)} {incr i} {
        foreach device {A B B A} {
            lappend gates {*}[lrepeat $unit $device]
        }
    }
    if {$dummies} {
        lappend gates X
    }
    set count [llength $gates]

    # Strips alternate between the common net and an own net. A dummy's
    # outer strip is shorted to its inner strip, so the dummy drops out of LVS.
    set first [expr {$dummies ? 1 : 0}]
    set common_parity [expr {($first + ($unit == 1 ? 1 : 0)) % 2}]
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k % 2 == $common_parity} {
            lappend strips common
        } else {
            set neighbour [expr {$k < $count && [lindex $gates $k] ne "X" ? [lindex $gates $k] : [lindex $gates $k-1]}]
            lappend strips $neighbour
        }
    }
    if {$dummies} {
        lset strips 0 [lindex $strips 1]
        lset strips end [lindex $strips end-1]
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

    # X PLACEMENT
    # An own strip that serves two fingers of single-finger units gets two
    # contact columns, so its resistance per finger equals an end strip's.
    set x 0
    for {set k 0} {$k <= $count} {incr k} {
        set left [expr {$k > 0 ? [lindex $gates $k-1] : "X"}]
        set right [expr {$k < $count ? [lindex $gates $k] : "X"}]
        set columns 1
        if {$unit == 1 && [lindex $strips $k] ne "common" && $left eq $right && $left ne "X"} {
            set columns 2
        }
        set body [expr {$columns * $cont + ($columns - 1) * [guapo::rule cont_space]}]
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
        set cont_x($k) [list $x0 [expr {$x0 + $body}]]
        set m1_x0 [expr {$x0 - ($m1_width - $body) / 2}]
        set m1_x($k) [list $m1_x0 [expr {$m1_x0 + $m1_width}]]
        incr x $strip
        if {$k < $count} {
            set gate_x($k) $x
            incr x $length
        }
    }
    set row_end $x

    # Y PLACEMENT (top half; the bottom half is its mirror about the row)
    set bus1_y0 [expr {$width + $m2_space}]
    set bus1_y1 [expr {$bus1_y0 + $bus}]
    set bus2_y0 [expr {$bus1_y1 + $m2_space}]
    set bus2_y1 [expr {$bus2_y0 + $bus}]
    set pad_extension [guapo::metal1_pad_extension]
    set gate_cont_y0 [expr {$bus2_y1 + $via_end + $m1_space + $pad_extension}]
    set bar_y0 [expr {$gate_cont_y0 - [guapo::rule poly_encl_cont]}]
    set bar_y1 [expr {$gate_cont_y0 + $cont + [guapo::rule poly_encl_cont]}]

    # DEVICE ROW
    guapo::new_cell $name $ports
    if {$type eq "nmos"} {
        set diff ndiff
        set contact ndiff_contact
    } else {
        set diff pdiff
        set contact pdiff_contact
    }
    guapo::paint $diff 0 0 $row_end $width
    for {set k 0} {$k < $count} {incr k} {
        set x0 $gate_x($k)
        set x1 [expr {$x0 + $length}]
        switch [lindex $gates $k] {
            A {guapo::paint poly $x0 [expr {-$endcap}] $x1 $bar_y1}
            B {guapo::paint poly $x0 [expr {$width - $bar_y1}] $x1 [expr {$width + $endcap}]}
            X {}
        }
    }
    for {set k 0} {$k <= $count} {incr k} {
        lassign $cont_x($k) x0 x1
        guapo::contact_stack $contact $x0 $diff_encl $x1 [expr {$width - $diff_encl}]
    }

    # STRIPS AND BUSES
    set top(common) [list $bus1_y0 $bus1_y1]
    set top(A) [list $bus2_y0 $bus2_y1]
    set top(B) {}
    set span(common) {}
    set span(A) {}
    set span(B) {}
    for {set k 0} {$k <= $count} {incr k} {
        set kind [lindex $strips $k]
        lassign $m1_x($k) x0 x1
        set y0 [expr {$diff_encl - [guapo::rule m1_encl_cont_end]}]
        set y1 [expr {$width - $diff_encl + [guapo::rule m1_encl_cont_end]}]
        if {$kind in {common A}} {
            lassign $top($kind) b0 b1
            guapo::via1_at $x0 $b0 $x1 $b1
            set y1 [expr {$b1 + $via_end}]
        }
        if {$kind in {common B}} {
            set mirror [expr {$kind eq "B" ? "A" : "common"}]
            lassign $top($mirror) b0 b1
            guapo::via1_at $x0 [expr {$width - $b1}] $x1 [expr {$width - $b0}]
            set y0 [expr {$width - $b1 - $via_end}]
        }
        guapo::paint metal1 $x0 $y0 $x1 $y1
        lappend span($kind) $x0 $x1
    }
    set bus_length_min [expr {int(ceil(double([guapo::area_units [guapo::fact m2_area_min]]) / $bus))}]
    foreach kind {common A B} {
        set left [expr {[tcl::mathfunc::min {*}$span($kind)] - $via_end}]
        set right [expr {[tcl::mathfunc::max {*}$span($kind)] + $via_end}]
        set bus_box($kind) [guapo::grow $left $right $bus_length_min]
    }
    lassign $bus_box(common) left right
    guapo::paint metal2 $left $bus1_y0 $right $bus1_y1
    guapo::pin $net(common) metal2 $left $bus1_y0 $right $bus1_y1
    guapo::paint metal2 $left [expr {$width - $bus1_y1}] $right [expr {$width - $bus1_y0}]
    lassign $bus_box(A) left right
    guapo::paint metal2 $left $bus2_y0 $right $bus2_y1
    guapo::pin $net(A) metal2 $left $bus2_y0 $right $bus2_y1
    lassign $bus_box(B) left right
    guapo::paint metal2 $left [expr {$width - $bus2_y1}] $right [expr {$width - $bus2_y0}]
    guapo::pin $net(B) metal2 $left [expr {$width - $bus2_y1}] $right [expr {$width - $bus2_y0}]

    # GATE BARS
    set first_a [lsearch -exact $gates A]
    set last_a [lsearch -exact -all $gates A]
    set last_a [lindex $last_a end]
    set bar_x0 $gate_x($first_a)
    set bar_x1 [expr {$gate_x($last_a) + $length}]
    guapo::paint poly $bar_x0 $bar_y0 $bar_x1 $bar_y1
    guapo::paint poly $bar_x0 [expr {$width - $bar_y1}] $bar_x1 [expr {$width - $bar_y0}]
    set gate_cont_x0 [expr {($row_end - $cont) / 2}]
    set pad_a [guapo::poly_contact $gate_cont_x0 $gate_cont_y0]
    set pad_b [guapo::poly_contact $gate_cont_x0 [expr {$width - $gate_cont_y0 - $cont}]]
    guapo::pin GA metal1 {*}$pad_a
    guapo::pin GB metal1 {*}$pad_b

    # BODY TAPS AND DUMMY TIES
    set dummy_x [expr {$dummies ? [list $gate_x(0) $gate_x([expr {$count - 1}])] : {}}]
    set taps [guapo::row_taps $type $width $row_end $length $dummy_x]
    guapo::pin B metal1 {*}[lindex $taps 0]
    guapo::label B metal1 {*}[lindex $taps 1]

    # NETLIST
    set model [guapo::fact $type]
    set lines {}
    set index(A) 0
    set index(B) 0
    set index(X) 0
    for {set k 0} {$k < $count} {incr k} {
        set gate [lindex $gates $k]
        set left [lindex $strips $k]
        set right [lindex $strips $k+1]
        incr index($gate)
        if {$gate eq "X"} {
            set own $net([lindex $strips $k])
            lappend lines [guapo::device_line D$index(X) $model $own B $own B $width $length]
            continue
        }
        # the own strip is the drain with a common source, else the source
        set own $net($gate)
        if {$common eq "S"} {
            lappend lines [guapo::device_line $gate$index($gate) $model $own G$gate S B $width $length]
        } else {
            lappend lines [guapo::device_line $gate$index($gate) $model D G$gate $own B $width $length]
        }
    }
    guapo::write_subckt $name $ports $lines
    return $name
}
