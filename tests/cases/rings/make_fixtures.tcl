set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root layout primitives ring.tcl]
source [file join $root layout primitives mirror.tcl]
source [file join $root layout primitives decap.tcl]

set kit [guapo::kit_of_technology [magic::tech name]]
guapo::use_kit $kit
source [file join $root design $kit sizes.tcl]
set guapo::netlist_dir [file join $root build tests rings_fixtures $kit]
file delete -force $guapo::netlist_dir

# The committed fixtures in tests/cases/rings/KIT are written by this script, run in Magic once per kit.
set out [file join $root tests cases rings $kit]
file delete -force $out
file mkdir $out
cd $out

# Cell at the grid point X Y of the current cell, turned by ORIENTATION.
proc place {cell x y {orientation 0}} {
    magic::box 0 0 0 0
    magic::getcell $cell $orientation child 0 0 parent [guapo::microns $x]um [guapo::microns $y]um
}

# TAILS
# The VCO's tail finger and length at 1:8, which keeps the files small.
foreach tail {vco_tail_i vco_tail_q} {
    mirror $kit $tail $::mirror_w $::mirror_l 1 -ratio 8
}
lassign [guapo::cell_box vco_tail_i] x0 y0 x1 y1
set width [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]

# RINGS
# A ring GAP grid steps out from the tail box, placed by its inner corner.
set smallest [expr {max([guapo::rule diff_space], [guapo::rule nwell_to_ndiff], [guapo::rule m1_space], [guapo::rule m2_space])}]
set tap [expr {max([guapo::rule cont_size] + 2 * [guapo::rule tap_encl_cont], [guapo::rule diff_width])}]
# the ring check's band
set band [guapo::grid_units 1.5]
proc ring_at {name gap} {
    global kit width height
    ring $kit $name substrate [guapo::microns [expr {$width + 2 * $gap}]] [guapo::microns [expr {$height + 2 * $gap}]]
}
set gaps [dict create \
    ring_smallest $smallest \
    ring_nested [expr {$smallest + $tap + [guapo::rule diff_space]}] \
    ring_far [guapo::grid_units 3.0] \
    ring_band_edge $band \
    ring_band_inside [expr {$band - 1}] \
    ring_cut $smallest \
    ring_corner $smallest]
dict for {name gap} $gaps {
    ring_at $name $gap
}

# One grid step of tap cut across the middle of the top side, metal left whole.
magic::load ring_cut -silent
set middle [expr {($width + 2 * $smallest) / 2}]
set top [expr {$height + 2 * $smallest}]
guapo::box_at $middle [expr {$top - 1}] [expr {$middle + 1}] [expr {$top + $tap + 1}]
magic::erase [guapo::layer ptap]
magic::erase [guapo::layer ptap_contact]

# The top right corner of the tap cut away, so that the top and right
# sides meet at a single point.
magic::load ring_corner -silent
guapo::box_at [expr {$width + 2 * $smallest}] $top [expr {$width + 2 * $smallest + $tap}] [expr {$top + $tap}]
magic::erase [guapo::layer ptap]
magic::erase [guapo::layer ptap_contact]

# FILLER
set filler_box [decap_box $kit $::decap_w $::decap_l 1 2]
decap $kit filler {*}$filler_box

# TAIL WITH ITS RING, as one subcell
magic::load tail_block_q -silent
place vco_tail_q 0 0
place ring_smallest [expr {$x0 - $smallest}] [expr {$y0 - $smallest}]

# TOP CELLS
# Each top cell holds vco_tail_i at its origin, so the tail box is (x0, y0)
# to (x1, y1), and the named rings around it.
proc fixture {name rings} {
    global gaps x0 y0
    magic::load $name -silent
    place vco_tail_i 0 0
    foreach ring $rings {
        set gap [dict get $gaps $ring]
        place $ring [expr {$x0 - $gap}] [expr {$y0 - $gap}]
    }
}
fixture rings_clean ring_smallest
fixture rings_filler {}
place filler [expr {$x1 + [guapo::grid_units 0.5]}] [expr {$y0 - [guapo::grid_units 1.0]}]
fixture rings_outer ring_far
fixture rings_gap ring_cut
fixture rings_corner ring_corner
fixture rings_nested {ring_smallest ring_nested}
fixture rings_band_edge ring_band_edge
fixture rings_band_inside ring_band_inside

# Two tails, the second turned and mirrored inside its block, with its
# ring or without.
set offset [expr {$x1 - $y0 + [guapo::grid_units 20.0]}]
fixture rings_pair ring_smallest
place tail_block_q $offset 0 270h
fixture rings_pair_open ring_smallest
place vco_tail_q $offset 0 270h

# SAVE
# Subcells first, so their parents record their timestamps.
foreach cell [list vco_tail_i vco_tail_q {*}[dict keys $gaps] filler tail_block_q \
    rings_clean rings_filler rings_outer rings_gap rings_corner rings_nested rings_band_edge rings_band_inside rings_pair rings_pair_open] {
    magic::load $cell -silent
    magic::save $cell
}
quit -noprompt
