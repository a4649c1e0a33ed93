# Writes the pair matching deck. Every pair is placed three times: with
# the AC drive on GA, with it on GB, and with both own nets fed through
# 0 V sources for the current ratio. PAIRS holds name, type and common net.
proc pair_bench_write {path pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 3} {
        error "pair bench needs name, type and common net for each pair, got '$pairs'"
    }
    foreach {name type common} $pairs {
        if {$type ni {nmos pmos}} {
            error "pair $name: type must be nmos or pmos, got '$type'"
        }
        if {$common ni {S D}} {
            error "pair $name: common net must be S or D, got '$common'"
        }
    }
    set deck [open $path w]
    puts $deck "* pair matching bench, written by layout/pair_bench.tcl"
    puts $deck "Vdd vdd 0 {vdd}"
    puts $deck "Vgate gate 0 {vdd/2}"
    puts $deck "Vmiddle middle 0 {vdd/2}"
    set index 0
    foreach {name type common} $pairs {
        incr index
        set rail [expr {$type eq "nmos" ? 0 : "vdd"}]

        # ports are GA GB DA DB S B, or GA GB D SA SB B
        if {$common eq "S"} {
            set still [list middle middle $rail]
            set measured [list ia$index ib$index $rail]
            set own_level middle
        } else {
            set still [list middle $rail $rail]
            set measured [list middle ia$index ib$index]
            set own_level $rail
        }
        puts $deck "* $name"
        puts $deck "Vga$index ga$index gate dc 0 ac 1"
        puts $deck "Vgb$index gb$index gate dc 0 ac 1"
        puts $deck "Xa$index ga$index gate $still $rail $name"
        puts $deck "Xb$index gate gb$index $still $rail $name"
        puts $deck "Xc$index gate gate $measured $rail $name"
        puts $deck "Via$index ia$index $own_level 0"
        puts $deck "Vib$index ib$index $own_level 0"
    }

    # OPERATING POINT
    puts $deck ".control"
    puts $deck "op"
    set index 0
    foreach {name type common} $pairs {
        incr index
        puts $deck "let mismatch = 200 * (i(Via$index) - i(Vib$index)) / (i(Via$index) + i(Vib$index))"
        puts $deck "let current_ua = abs(i(Via$index)) * 1e6"
        puts $deck "echo \"id_mismatch_pct = \$&mismatch\""
        puts $deck "echo \"id_ua_$name = \$&current_ua\""
    }

    # GATE CAPACITANCE AT 1 MHZ
    puts $deck "ac lin 1 1e6 1e6"
    set index 0
    foreach {name type common} $pairs {
        incr index
        puts $deck "let cgga = -imag(i(Vga$index)) / (2 * pi * 1e6)"
        puts $deck "let cggb = -imag(i(Vgb$index)) / (2 * pi * 1e6)"
        puts $deck "let mismatch = 200 * (cgga - cggb) / (cgga + cggb)"
        puts $deck "let cgga_ff = cgga * 1e15"
        puts $deck "echo \"cgg_mismatch_pct = \$&mismatch\""
        puts $deck "echo \"cgg_a_ff_$name = \$&cgga_ff\""
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}
