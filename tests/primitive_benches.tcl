set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives common.tcl]
source [file join $root layout primitive_benches.tcl]
source [file join $root tests harness.tcl]
source [file join $root tests spice.tcl]

set kit [lindex $argv 0]
guapo::load_kit $kit
set work [file join $root build tests ${kit}_primitive_bench]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] $kit/primitive_bench
set layouts [file join $root build layout $kit]

# Tail node at both ends of the bias range and injection level, at tt 25 C
# in doc/sizing_KIT.rst.
set corner_params [dict get {
    sky130 {vtail_min 0.235 vtail_max 0.191 level 0.877}
    sg13g2 {vtail_min 0.275 vtail_max 0.201 level 0.690}
} $kit]

# Two delay cells share IBIAS, so each mirror reference carries half of it.
set sizes [interp create -safe]
set file [open [file join $root design $kit sizes.tcl]]
$sizes eval [read $file]
close $file
set reference_width [expr {[$sizes eval {set ::mirror_w}] * [$sizes eval {set ::mirror_reference_fingers}]}]
set ends {}
foreach label {min max} {
    lappend ends $label [expr {[$sizes eval [list set ::ibias_$label]] / (2 * $reference_width)}]
}
interp delete $sizes

# WRITE is a writer and its lists after the path. The header carries the
# corner's parameters.
proc run_bench {label write netlists} {
    global work corner_params
    set folder [file join $work $label]
    file mkdir $folder
    set path [file join $folder bench.spice]
    {*}[linsert $write 1 $path]
    set file [open $path]
    set body [lrange [split [read $file] \n] 1 end]
    close $file
    return [run_spice $folder [join [concat [spice_header $label $netlists $corner_params] $body] \n]]
}

# A text where either is no number, which expect_near records as such.
proc difference {after before} {
    if {![string is double -strict $after] || ![string is double -strict $before]} {
        return "'$after' - '$before'"
    }
    return [expr {$after - $before}]
}

proc netlist_of {name} {
    global layouts
    set source [file join $layouts $name.spice]
    if {![file exists $source]} {
        record ${name}_netlist 0 "(no $source: run make layout first)"
        return ""
    }
    return $source
}

# PLANTED VARIANTS
# A copy of the cell under NAME, its own subcircuits renamed along, with
# the nets RENAMED inside its top subcircuit and the lines ADDED to it.
proc variant {source name added {renamed {}}} {
    global work
    set file [open $source]
    set text [read $file]
    close $file
    set original [file rootname [file tail $source]]
    regsub -all -line "(^|\\s)$original" $text "\\1$name" text
    set rows {}
    set inside 0
    foreach row [split $text \n] {
        set words [regexp -all -inline {\S+} $row]
        if {[lrange $words 0 1] eq [list .subckt $name]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
            set rows [concat $rows $added]
        } elseif {$inside} {
            set row [join [lmap word $words {expr {[dict exists $renamed $word] ? [dict get $renamed $word] : $word}}] " "]
        }
        lappend rows $row
    }
    set path [file join $work $name.spice]
    set file [open $path w]
    puts -nonewline $file [join $rows \n]
    close $file
    return $path
}

# MIRRORS
# At each end, 2 % of the reference current bypasses the reference device
# in one copy, and 2 % of the output current is added beside the output
# device in another. The bypass also moves the mirror's own error with
# the lower density, by up to 0.1 % on SG13G2, so it is held to 0.2 %.
foreach type {nmos pmos} {
    set base mirror_${type}_w1p00_r8
    set source [netlist_of $base]
    if {$source eq ""} {
        continue
    }
    set ratio 8
    set width 1.0
    foreach {label density} $ends {
        set reference [expr {$density * $width}]
        set mirrors [list $base $type $ratio $width]
        set netlists [list $source]
        foreach {kind node amount} [list bypass REF [expr {0.02 * $reference}] feed OUT [expr {0.02 * $ratio * $reference}]] {
            set nets [expr {$type eq "nmos" ? "$node S" : "S $node"}]
            lappend netlists [variant $source ${base}_${kind}_$label [list "Iplant $nets $amount"]]
            lappend mirrors ${base}_${kind}_$label $type $ratio $width
        }
        set figures [run_bench ${base}_$label [list mirror_bench_write $mirrors [list $label $density]] $netlists]
        lassign [figure $figures ratio_error_pct] plain bypass feed
        set current [lindex [figure $figures iout_ua_${base}_$label] 0]
        if {![string is double -strict $plain] || ![string is double -strict $current]} {
            record ${base}_${label}_figures_read 0 "(no ratio error or output current printed)"
            continue
        }
        expect_near ${base}_${label}_error_from_current [expr {100 * ($current / ($ratio * $reference * 1e6) - 1)}] $plain 1e-3
        expect_near ${base}_${label}_bypass_lowers [expr {-2 * (1 + $plain / 100)}] [difference $bypass $plain] 0.2
        expect_near ${base}_${label}_feed_raises 2 [difference $feed $plain] 0.01
    }
}

# SWITCHES
# 1 kohm in series inside a copy of each switch, split evenly between D and
# S. A switch's resistance moves by some 60 ohm per mV of its mean level
# on SKY130 at the injection level, and the even split keeps that level.
# It still moves with the smaller voltage across the switch, by 13 ohm
# for SKY130's PMOS, so the rise is held to 2 %.
foreach type {nmos pmos tgate} {
    set base switch_${type}_w1p00_f2
    set source [netlist_of $base]
    if {$source eq ""} {
        continue
    }
    set series [variant $source ${base}_series {"Rdrain D D_inner 500" "Rsource S_inner S 500"} {D D_inner S S_inner}]
    set width 2.0
    set figures [run_bench $base [list switch_bench_write [list $base $type $width ${base}_series $type $width]] \
        [list $source $series]]
    set plain [lindex [figure $figures ron_ohm_$base] 0]
    if {![string is double -strict $plain]} {
        record ${base}_figures_read 0 "(no on-resistance printed)"
        continue
    }
    expect_near ${base}_series_raises 1000 [difference [lindex [figure $figures ron_ohm_${base}_series] 0] $plain] 20
    set normalized [expr {$plain * $width / 1000}]
    expect_near ${base}_kohm_um $normalized [lindex [figure $figures ron_${type}_kohm_um] 0] [expr {2e-5 * $normalized}]
}

# DECAP
# 100 fF from VDD to VSS inside a copy of the filler.
set base decap_l2p00_r2_f3
set source [netlist_of $base]
if {$source ne ""} {
    set area 20.0
    set planted [variant $source ${base}_plant {"Cplant VDD VSS 100f"}]
    set figures [run_bench $base [list decap_bench_write [list $base $area ${base}_plant $area]] [list $source $planted]]
    expect_near ${base}_plant_raises 100 \
        [difference [lindex [figure $figures cap_ff_${base}_plant] 0] [lindex [figure $figures cap_ff_$base] 0]] 0.5
    set density [figure $figures cap_ff_per_um2]
    expect_near ${base}_plant_raises_density [expr {100 / $area}] \
        [difference [lindex $density 1] [lindex $density 0]] [expr {0.5 / $area}]
}

# GARBLED AND MISSING INPUT
set garbled [file join $work garbled.spice]
set ends_ok {min 1e-7}
expect_error mirror_short_list {*name, type, ratio and reference width*} {mirror_bench_write $garbled {cell nmos 8} $ends_ok}
expect_error mirror_empty_list {*name, type, ratio and reference width*} {mirror_bench_write $garbled {} $ends_ok}
expect_error mirror_unknown_type {*type must be nmos or pmos, got 'cmos'*} {mirror_bench_write $garbled {cell cmos 8 1} $ends_ok}
expect_error mirror_ratio_word {*ratio must be a positive number, got 'eight'*} {mirror_bench_write $garbled {cell nmos eight 1} $ends_ok}
expect_error mirror_ratio_zero {*ratio must be a positive number, got '0'*} {mirror_bench_write $garbled {cell nmos 0 1} $ends_ok}
expect_error mirror_width_zero {*reference width must be a positive number, got '0'*} {mirror_bench_write $garbled {cell nmos 8 0} $ends_ok}
expect_error mirror_short_ends {*label and a current density*} {mirror_bench_write $garbled {cell nmos 8 1} {min}}
expect_error mirror_empty_ends {*label and a current density*} {mirror_bench_write $garbled {cell nmos 8 1} {}}
expect_error mirror_unknown_end {*must be min or max, got 'nom'*} {mirror_bench_write $garbled {cell nmos 8 1} {nom 1e-7}}
expect_error mirror_density_zero {*current density must be a positive number, got '0'*} {mirror_bench_write $garbled {cell nmos 8 1} {min 0}}
expect_error mirror_density_infinite {*current density must be a positive number, got 'Inf'*} {mirror_bench_write $garbled {cell nmos 8 1} {min Inf}}
expect_error switch_short_list {*name, type and width*} {switch_bench_write $garbled {cell nmos}}
expect_error switch_empty_list {*name, type and width*} {switch_bench_write $garbled {}}
expect_error switch_unknown_type {*type must be nmos, pmos or tgate, got 'cmos'*} {switch_bench_write $garbled {cell cmos 2}}
expect_error switch_width_word {*width must be a positive number, got 'two'*} {switch_bench_write $garbled {cell nmos two}}
expect_error switch_width_zero {*width must be a positive number, got '0'*} {switch_bench_write $garbled {cell nmos 0}}
expect_error decap_short_list {*name and box area*} {decap_bench_write $garbled {cell}}
expect_error decap_empty_list {*name and box area*} {decap_bench_write $garbled {}}
expect_error decap_area_word {*area must be a positive number, got 'large'*} {decap_bench_write $garbled {cell large}}
expect_error decap_area_zero {*area must be a positive number, got '0'*} {decap_bench_write $garbled {cell 0}}

foreach {name write figure_name} [list \
        mirror_absent [list mirror_bench_write {mirror_absent nmos 8 1} $ends] ratio_error_pct \
        switch_absent [list switch_bench_write {switch_absent nmos 2}] ron_nmos_kohm_um \
        decap_absent [list decap_bench_write {decap_absent 20}] cap_ff_per_um2] {
    set figures [run_bench $name $write {}]
    expect_equal ${name}_prints_no_figure {} [figure $figures $figure_name]
    expect_equal ${name}_run_fails 1 $spice_status
    record ${name}_names_the_cell [string match -nocase "*unknown subckt*$name*" $spice_output] \
        "(ngspice did not report $name as unknown)"
}

harness_close
