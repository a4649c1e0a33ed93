source [file join [file dirname [info script]] row.tcl]

# Common-centroid pair, gates in ABBA order along x. The strips between an
# A and a B gate carry the common net (S, or D with -common D); the other
# strips carry the device's own net. A gates are strapped by a poly bar
# above the row and B gates by one below it, so the routing of A is the
# mirror image of the routing of B.
proc pair {kit name w l fingers args} {
    guapo::use_kit $kit
    set option [guapo::options {type nmos common S dummies 1 metal1 full} $args]
    set type [dict get $option type]
    set common [dict get $option common]
    set dummies [dict get $option dummies]
    set metal1 [dict get $option metal1]

    # CHECKS
    lassign [guapo::check_device $w $l $fingers $type {nmos pmos}] width length
    if {$common ni {S D}} {
        error "common must be S or D, got '$common'"
    }
    if {$dummies ni {0 1}} {
        error "dummies must be 0 or 1, got '$dummies'"
    }
    if {$fingers % 2} {
        error "FINGERS must be even for ABBA order, got $fingers"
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

    # CONTACT COLUMNS
    # An own strip that serves two fingers of single-finger units gets two
    # contact columns, so its resistance per finger equals an end strip's.
    set columns {}
    for {set k 0} {$k <= $count} {incr k} {
        set left [expr {$k > 0 ? [lindex $gates $k-1] : "X"}]
        set right [expr {$k < $count ? [lindex $gates $k] : "X"}]
        if {$unit == 1 && [lindex $strips $k] ne "common" && $left eq $right && $left ne "X"} {
            lappend columns 2
        } else {
            lappend columns 1
        }
    }

    # DEVICE ROW
    # A hangs from the bar above the row and B from the bar below it, each
    # with its own bus on the side of its bar and the common bus on both.
    guapo::new_cell $name $ports
    set nets [lmap kind $strips {set net($kind)}]
    set row [guapo::device_row $type $width $length $gates $nets [list $net(common) $net(A)] GA \
        -below_buses [list $net(common) $net(B)] -below_gates B -strap centre -columns $columns -metal1 $metal1]
    guapo::pin $net(common) metal2 {*}[dict get $row buses $net(common)]
    guapo::pin $net(A) metal2 {*}[dict get $row buses $net(A)]
    guapo::pin $net(B) metal2 {*}[dict get $row below_buses $net(B)]
    guapo::pin GA metal1 {*}[dict get $row bar]
    guapo::pin GB metal1 {*}[dict get $row below_bar]

    # BODY TAPS AND DUMMY TIES
    set taps [guapo::row_taps $type $width [dict get $row row_end] $length [dict get $row dummies] [dict get $row floor]]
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
