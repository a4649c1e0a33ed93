source [file join [file dirname [info script]] primitives pair.tcl]
source [file join [file dirname [info script]] primitives ring.tcl]
source [file join [file dirname [info script]] pair_bench.tcl]

set kit [guapo::kit_of_technology [magic::tech name]]
guapo::use_kit $kit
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
proc ring_around {kind pair} {
    global kit out
    set name ring_${kind}_$pair
    lassign [guapo::cell_box $pair] x0 y0 x1 y1
    set clearance [expr {max([guapo::rule diff_space], [guapo::rule nwell_to_ndiff], [guapo::rule m1_space], [guapo::rule m2_space])}]
    set width [expr {$x1 - $x0 + 2 * $clearance}]
    set height [expr {$y1 - $y0 + 2 * $clearance}]
    ring $kit guard_$name $kind [guapo::microns $width] [guapo::microns $height]
    set net [expr {$kind eq "substrate" ? "VSS" : "VDD"}]

    guapo::new_cell $name [list $net]
    magic::box 0 0 0 0
    magic::getcell guard_$name child 0 0 parent 0um 0um
    magic::getcell $pair child 0 0 parent [guapo::microns [expr {$clearance - $x0}]]um [guapo::microns [expr {$clearance - $y0}]]um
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

set ring_pairs [list \
    substrate pair_nmos_w[size_name $w_min]_f2 substrate pair_nmos_w2p00_f6 \
    nwell pair_pmos_w[size_name $w_min]_f2 nwell pair_pmos_w2p00_f6]
if {[guapo::fact deep_nwell]} {
    lappend ring_pairs deep pair_nmos_w[size_name $w_min]_f2 deep pair_nmos_w2p00_f6
}
foreach {kind pair} $ring_pairs {
    ring_around $kind $pair
}

# PAIR BENCH
pair_bench_write [file join $bench_dir pairs.spice] $pairs

# CELL LIST
set list [open [file join $out cells.txt] w]
puts $list [join $cells \n]
close $list
quit -noprompt
