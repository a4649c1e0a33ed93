source [file join [file dirname [info script]] row.tcl]

# Current mirror of FINGERS reference fingers and RATIO times as many
# output fingers in one row, the reference at the centre with half of the
# output on each side, and one dummy at each end. The reference is a diode
# (gate and drain on REF), and all gates share the bar above the row. An
# odd reference count cannot share diffusion with the output on both
# sides, because one of its outer strips is a drain, so the reference then
# sits in an island of its own between two breaks. With -out_side
# opposite the gate bar and the S bus lie below the row and the OUT bus
# alone above it, away from both.
proc mirror {kit name w l fingers args} {
    guapo::use_kit $kit
    set option [guapo::options {type nmos ratio 2 out_side gate} $args]
    set type [dict get $option type]
    set ratio [dict get $option ratio]
    set out_side [dict get $option out_side]

    # CHECKS
    lassign [guapo::check_device $w $l $fingers $type {nmos pmos}] width length
    guapo::check_integer RATIO $ratio
    if {$ratio < 1} {
        error "RATIO must be at least 1, got $ratio"
    }
    if {$out_side ni {gate opposite}} {
        error "out_side must be gate or opposite, got '$out_side'"
    }
    set outputs [expr {$ratio * $fingers}]
    if {$outputs % 2} {
        set reference_text [expr {$fingers == 1 ? "1 reference finger" : "$fingers reference fingers"}]
        error "ratio 1:$ratio with $reference_text gives $outputs output fingers, which cannot be split evenly around the reference"
    }

    # ORDER
    lassign [mirror_order $fingers $ratio] gates strips outer

    # DRAWING
    guapo::new_cell $name {REF OUT S B}
    if {$out_side eq "gate"} {
        set row [guapo::device_row $type $width $length $gates $strips {S OUT} REF]
        guapo::pin REF metal1 {*}[dict get $row bar]
        foreach net {S OUT} {
            guapo::pin $net metal2 {*}[dict get $row buses $net]
        }
    } else {
        set row [guapo::device_row $type $width $length $gates $strips {OUT} REF -below_buses {S} -below_gates {O R} -metal1 end]
        guapo::pin REF metal1 {*}[dict get $row below_bar]
        guapo::pin S metal2 {*}[dict get $row below_buses S]
        guapo::pin OUT metal2 {*}[dict get $row buses OUT]
    }
    set taps [guapo::row_taps $type $width [dict get $row row_end] $length [dict get $row dummies] [dict get $row floor]]
    guapo::pin B metal1 {*}[lindex $taps 0]
    guapo::label B metal1 {*}[lindex $taps 1]

    # NETLIST
    # A dummy's two strips are one net, so LVS drops it.
    set model [guapo::fact $type]
    set lines [list [guapo::device_line D1 $model $outer B $outer B $width $length]]
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend lines [guapo::device_line R$k $model REF REF S B $width $length]
    }
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend lines [guapo::device_line O$k $model OUT REF S B $width $length]
    }
    lappend lines [guapo::device_line D2 $model $outer B $outer B $width $length]
    guapo::write_subckt $name {REF OUT S B} $lines
    return $name
}

# Gates and strip nets of a mirror row, and the net of its outer strips.
proc mirror_order {fingers ratio} {
    set outputs [expr {$ratio * $fingers}]

    # The strip between the reference and the output is a source, so each
    # output half starts from the end dummy on whichever net makes it end
    # on a source.
    set half [expr {$outputs / 2}]
    set outer [expr {$half % 2 ? "OUT" : "S"}]
    set left [list $outer]
    set net $outer
    for {set k 0} {$k < $half} {incr k} {
        set net [expr {$net eq "S" ? "OUT" : "S"}]
        lappend left $net
    }
    set reference {S}
    set net S
    for {set k 0} {$k < $fingers} {incr k} {
        set net [expr {$net eq "S" ? "REF" : "S"}]
        lappend reference $net
    }
    set output [lrepeat $half O]
    set right [lreverse $left]
    if {$fingers % 2 == 0} {
        set gates [list X {*}$output {*}[lrepeat $fingers R] {*}$output X]
        set strips [list $outer {*}[lrange $left 0 end-1] {*}$reference {*}[lrange $right 1 end] $outer]
    } else {
        set gates [list X {*}$output | {*}[lrepeat $fingers R] | {*}$output X]
        set strips [list $outer {*}$left {*}$reference {*}$right $outer]
    }
    return [list $gates $strips $outer]
}
