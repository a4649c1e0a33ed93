proc bench_positive {what value} {
    if {!([string is double -strict $value] && $value > 0 && $value < Inf)} {
        error "$what must be a positive number, got '$value'"
    }
}

proc bench_number {value} {
    return [format %.6g $value]
}

# MIRRORS
# Each mirror is a name, type, ratio and reference width in um, and each
# end the label of a tail level and a reference current in A per um.
proc mirror_bench_write {path mirrors ends} {
    if {[llength $mirrors] == 0 || [llength $mirrors] % 4} {
        error "mirror bench needs name, type, ratio and reference width for each mirror, got '$mirrors'"
    }
    if {[llength $ends] == 0 || [llength $ends] % 2} {
        error "mirror bench needs a label and a current density for each end, got '$ends'"
    }
    foreach {name type ratio width} $mirrors {
        if {$type ni {nmos pmos}} {
            error "mirror $name: type must be nmos or pmos, got '$type'"
        }
        bench_positive "mirror $name: ratio" $ratio
        bench_positive "mirror $name: reference width" $width
    }
    foreach {label density} $ends {
        if {$label ni {min max}} {
            error "mirror end must be min or max, got '$label'"
        }
        bench_positive "mirror end $label: current density" $density
    }

    set deck [open $path w]
    puts $deck "* mirror ratio bench, written by layout/primitive_benches.tcl"
    puts $deck "Vdd vdd 0 {vdd}"
    foreach {label density} $ends {
        puts $deck "Vtail_$label tail_$label 0 {vtail_$label}"
        puts $deck "Vhigh_$label high_$label 0 {vdd - vtail_$label}"
    }

    # ports are REF OUT S B
    set index 0
    foreach {name type ratio width} $mirrors {
        foreach {label density} $ends {
            incr index
            set current [bench_number [expr {$density * $width}]]
            puts $deck "* $name at $label"
            if {$type eq "nmos"} {
                puts $deck "Iref$index vdd ref$index $current"
                puts $deck "Xm$index ref$index out$index 0 0 $name"
                puts $deck "Vout$index out$index tail_$label 0"
            } else {
                puts $deck "Iref$index ref$index 0 $current"
                puts $deck "Xm$index ref$index out$index vdd vdd $name"
                puts $deck "Vout$index out$index high_$label 0"
            }
        }
    }

    # OPERATING POINT
    # The output current is signed into the drain of an NMOS and out of the
    # drain of a PMOS, so a current of the wrong sense reads far off.
    puts $deck ".control"
    puts $deck "op"
    set index 0
    foreach {name type ratio width} $mirrors {
        set sign [expr {$type eq "nmos" ? "-" : ""}]
        foreach {label density} $ends {
            incr index
            set current [bench_number [expr {$density * $width}]]
            puts $deck "let output = ${sign}i(Vout$index)"
            puts $deck "let ratio_error = 100 * (output / ([bench_number $ratio] * $current) - 1)"
            puts $deck "let output_ua = output * 1e6"
            puts $deck "let reference_ua = $current * 1e6"
            puts $deck "echo \"ratio_error_pct = \$&ratio_error\""
            puts $deck "echo \"iout_ua_${name}_$label = \$&output_ua\""
            puts $deck "echo \"iref_ua_${name}_$label = \$&reference_ua\""
        }
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# SWITCHES
# Each switch is a name, type and the width in um of each device. Ports
# are D G S B, or D GN GP S BN BP for a transmission gate.
proc switch_bench_write {path switches} {
    if {[llength $switches] == 0 || [llength $switches] % 3} {
        error "switch bench needs name, type and width for each switch, got '$switches'"
    }
    foreach {name type width} $switches {
        if {$type ni {nmos pmos tgate}} {
            error "switch $name: type must be nmos, pmos or tgate, got '$type'"
        }
        bench_positive "switch $name: width" $width
    }

    set deck [open $path w]
    puts $deck "* switch on-resistance bench, written by layout/primitive_benches.tcl"
    puts $deck "Vdd vdd 0 {vdd}"
    puts $deck "Vdrain drain 0 {level + 0.005}"
    puts $deck "Vsource source 0 {level - 0.005}"
    set index 0
    foreach {name type width} $switches {
        incr index
        set ports [dict get {nmos {vdd source 0} pmos {0 source vdd} tgate {vdd 0 source 0 vdd}} $type]
        puts $deck "* $name"
        puts $deck "Vd$index d$index drain 0"
        puts $deck "Xs$index d$index $ports $name"
    }

    # OPERATING POINT
    puts $deck ".control"
    puts $deck "op"
    set index 0
    foreach {name type width} $switches {
        incr index
        puts $deck "let resistance = -0.01 / i(Vd$index)"
        puts $deck "let normalized = resistance * [bench_number $width] / 1000"
        puts $deck "echo \"ron_${type}_kohm_um = \$&normalized\""
        puts $deck "echo \"ron_ohm_$name = \$&resistance\""
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# DECAPS
# Each filler is a name and box area in um2. Ports are VDD VSS.
proc decap_bench_write {path decaps} {
    if {[llength $decaps] == 0 || [llength $decaps] % 2} {
        error "decap bench needs name and box area for each filler, got '$decaps'"
    }
    foreach {name area} $decaps {
        bench_positive "decap $name: area" $area
    }

    set deck [open $path w]
    puts $deck "* decap capacitance bench, written by layout/primitive_benches.tcl"
    set index 0
    foreach {name area} $decaps {
        incr index
        puts $deck "* $name"
        puts $deck "Vc$index c$index 0 dc {vdd} ac 1"
        puts $deck "Xc$index c$index 0 $name"
    }

    # CAPACITANCE AT 1 MHZ
    puts $deck ".control"
    puts $deck "ac lin 1 1e6 1e6"
    set index 0
    foreach {name area} $decaps {
        incr index
        puts $deck "let capacitance_ff = -imag(i(Vc$index)) / (2 * pi * 1e6) * 1e15"
        puts $deck "let density = capacitance_ff / [bench_number $area]"
        puts $deck "echo \"cap_ff_per_um2 = \$&density\""
        puts $deck "echo \"cap_ff_$name = \$&capacitance_ff\""
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}
