set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives pair.tcl]
source [file join $root layout primitives ring.tcl]

set kit [guapo::kit_of_technology [magic::tech name]]
guapo::use_kit $kit
set work [file join $root build tests $kit]
file delete -force $work
file mkdir $work
set guapo::netlist_dir $work
source [file join $root tests harness.tcl]
harness_open [file join $work results.txt] $kit
set serial 0

proc fresh_name {} {
    global serial
    incr serial
    return test_cell_$serial
}

set w_min [guapo::microns [guapo::rule w_min]]
set l_min [guapo::microns [guapo::rule l_min]]
set below_w [guapo::microns [expr {[guapo::rule w_min] - 1}]]

# KIT NAMES
expect_error nokit_pair {*unknown kit 'nokit'*} {pair nokit [fresh_name] 1.0 $l_min 2}
expect_error nokit_ring {*unknown kit 'nokit'*} {ring nokit [fresh_name] substrate 2.0 2.0}
set other [lindex [lsearch -all -inline -not -exact [guapo::known_kits] $kit] 0]
expect_error other_kit_than_loaded {*needs Magic technology*} {pair $other [fresh_name] 1.0 0.5 2}
guapo::use_kit $kit

# PAIR ARGUMENTS
expect_error odd_fingers {*even*} {pair $kit [fresh_name] 1.0 $l_min 3}
expect_error zero_fingers {*even*} {pair $kit [fresh_name] 1.0 $l_min 0}
expect_success two_fingers {pair $kit [fresh_name] 1.0 $l_min 2}
expect_error fractional_fingers {*integer*} {pair $kit [fresh_name] 1.0 $l_min 2.5}
expect_error width_below_minimum {*below the kit minimum*} {pair $kit [fresh_name] $below_w $l_min 2}
expect_success width_at_minimum {pair $kit [fresh_name] $w_min $l_min 2}
expect_error length_below_minimum {*below the kit minimum*} {pair $kit [fresh_name] 1.0 [guapo::microns [expr {[guapo::rule l_min] - 1}]] 2}
expect_error width_not_a_number {*must be a number*} {pair $kit [fresh_name] wide $l_min 2}
expect_error width_empty {*must be a number*} {pair $kit [fresh_name] {} $l_min 2}
expect_error width_off_grid {*not on the*grid*} {pair $kit [fresh_name] 1.0012 $l_min 2}
expect_error unknown_option {*unknown option*} {pair $kit [fresh_name] 1.0 $l_min 2 -flavour sweet}
expect_error unknown_type {*nmos or pmos*} {pair $kit [fresh_name] 1.0 $l_min 2 -type cmos}
expect_error unknown_common {*S or D*} {pair $kit [fresh_name] 1.0 $l_min 2 -common G}

# PAIR NETLIST AGAINST PARAMETERS AND EXTRACTION
proc device_lines {path} {
    set file [open $path]
    set lines [lsearch -all -inline -regexp [split [read $file] \n] {^[Xx]}]
    close $file
    return $lines
}

foreach {fingers dummies common} {4 1 S 2 0 S 4 1 D 6 1 D} {
    set name [fresh_name]
    set case pair_f${fingers}_dummies${dummies}_$common
    pair $kit $name 1.0 $l_min $fingers -dummies $dummies -common $common
    set written [device_lines [file join $work $name.spice]]
    expect_equal ${case}_written_count [expr {2 * $fingers + 2 * $dummies}] [llength $written]
    set sizes [lsort -unique [lmap line $written {lindex [regexp -inline -nocase {[wl]=[0-9.u]+ [wl]=[0-9.u]+} $line] 0}]]
    expect_equal ${case}_written_sizes [list [format [guapo::fact size_format] 1.000 $l_min]] $sizes
    foreach device {A B} {
        set count [llength [lsearch -all -regexp $written "^X$device\[0-9\]+ "]]
        expect_equal ${case}_fingers_$device $fingers $count
    }

    set here [pwd]
    set extraction [file join $work extraction_$name]
    file mkdir $extraction
    cd $extraction
    magic::load $name -silent
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o extracted.spice
    cd $here
    set extracted [device_lines [file join $extraction extracted.spice]]
    expect_equal ${case}_extracted_count [llength $written] [llength $extracted]
}

# RINGS
set space [lindex [ring_smallest substrate] 0]
expect_success ring_box_at_minimum {ring $kit [fresh_name] substrate [guapo::microns $space] 2.0}
expect_error ring_box_below_minimum {*smaller than*minimum*} {ring $kit [fresh_name] substrate [guapo::microns [expr {$space - 1}]] 2.0}
expect_error ring_height_below_minimum {*smaller than*minimum*} {ring $kit [fresh_name] nwell 2.0 [guapo::microns [expr {$space - 1}]]}
expect_error ring_unknown_kind {*must be substrate, nwell or deep*} {ring $kit [fresh_name] pwell 2.0 2.0}
expect_error ring_box_not_a_number {*must be a number*} {ring $kit [fresh_name] substrate 2.0 tall}
expect_error ring_box_off_grid {*not on the*grid*} {ring $kit [fresh_name] substrate 2.0012 2.0}
if {[guapo::fact deep_nwell]} {
    set deep [lindex [ring_smallest deep] 0]
    expect_success deep_ring_box_at_minimum {ring $kit [fresh_name] deep [guapo::microns $deep] [guapo::microns $deep]}
    expect_error deep_ring_box_below_minimum {*smaller than*minimum*} {ring $kit [fresh_name] deep [guapo::microns [expr {$deep - 1}]] 3.0}
} else {
    expect_error deep_ring_refused {*has no deep n-well*} {ring $kit [fresh_name] deep 4.0 4.0}
}

# RING DRC
# Magic's rules at the smallest boxes of each kind, on a narrow box and on
# a box whose corner cuts once came too close.
set lowest [guapo::microns $space]
set cases [list ring_drc_lowest substrate $lowest $lowest ring_drc_lowest_nwell nwell $lowest $lowest \
    ring_drc_narrow substrate 2.0 $lowest ring_drc_corners nwell 6.245 4.4]
if {[guapo::fact deep_nwell]} {
    lappend cases ring_drc_lowest_deep deep [guapo::microns $deep] [guapo::microns $deep]
}
foreach {case kind w h} $cases {
    set name [fresh_name]
    if {[catch {ring $kit $name $kind $w $h} message]} {
        record $case 0 "($message)"
        continue
    }
    magic::load $name -silent
    magic::select top cell
    magic::drc check
    magic::drc catchup
    expect_equal $case 0 [magic::drc list count total]
}

set name [fresh_name]
ring $kit $name substrate 2.0 2.0
expect_equal ring_netlist_ports ".subckt $name VSS" [lindex [split [read [set file [open [file join $work $name.spice]]]] \n] 0]
close $file

# SWEEP AGAINST SIGN-OFF CONFIGURATION
proc toml_cells {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {\ncells = \[([^\]]*)\]} $text -> list]} {
        error "no cell list in $path"
    }
    return [lsort [regexp -all -inline {[A-Za-z0-9_]+} $list]]
}

set built_list [file join $root build layout $kit cells.txt]
if {[file exists $built_list]} {
    set file [open $built_list]
    set built [lsort [split [string trim [read $file]] \n]]
    close $file
    expect_equal sweep_equals_configuration $built [toml_cells [file join $root signoff primitives_$kit.toml]]
} else {
    record sweep_equals_configuration 0 "(no $built_list: run make layout first)"
}

harness_close
quit -noprompt
