namespace eval ring_check {
    # 1.5 um holds a ring at the smallest clearance (outer edge 0.59 um out on SKY130, 0.61 um on SG13G2) and a second ring nested outside it.
    variable clearance 1.5
    variable tap_types {psubdiff psubdiffcont}
    variable flat_name ring_check_flat
    variable variables {RING_TOP RING_TAILS RING_REPORT}
    variable report ""
    variable grid_per_lambda
    variable folder
    variable cells [dict create]
}

# REPORT
proc ring_check::say {line} {
    variable report
    puts $line
    if {$report ne ""} {
        puts $report $line
        flush $report
    }
}

# ENVIRONMENT
proc ring_check::read_environment {} {
    variable variables
    foreach name [array names ::env RING_*] {
        if {$name ni $variables} {
            error "unknown environment variable $name (known: [join $variables {, }])"
        }
    }
    foreach name {RING_TOP RING_TAILS} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "$name is not set"
        }
    }
    set top [file normalize $::env(RING_TOP)]
    if {[file extension $top] ne ".mag"} {
        error "RING_TOP '$::env(RING_TOP)' is not a .mag file"
    }
    if {![file isfile $top]} {
        error "no top cell file $::env(RING_TOP)"
    }
    set tails {}
    foreach name [split [string trim $::env(RING_TAILS)]] {
        if {$name eq ""} {
            continue
        }
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "RING_TAILS holds '$name', which is no cell name"
        }
        if {$name in $tails} {
            error "RING_TAILS names $name twice"
        }
        lappend tails $name
    }
    return [list $top $tails]
}

# MAG FILES
# Grid units per unit of a .mag file. Magic writes "magscale 1 2" when the
# cell holds half-lambda geometry and no magscale line (lambda units)
# otherwise, so both forms occur in one hierarchy.
proc ring_check::file_scale {numerator denominator} {
    variable grid_per_lambda
    return [list [expr {$grid_per_lambda * $numerator}] $denominator]
}

proc ring_check::to_grid {path scale value} {
    lassign $scale numerator denominator
    if {![string is integer -strict $value]} {
        error "$path holds the coordinate '$value', which is no integer"
    }
    set product [expr {$value * $numerator}]
    if {$product % $denominator} {
        error "$path holds the coordinate $value, which is off the [guapo::fact grid] um grid"
    }
    return [expr {$product / $denominator}]
}

# Uses and rectangles of TYPES in one .mag file, in grid units. A use is
# its cell, its id, its file path (often empty) and its transform.
proc ring_check::read_mag {path types} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is no Magic cell file"
    }
    if {[lsearch -exact [lmap line $lines {string trim $line}] "<< end >>"] < 0} {
        error "$path has no end line"
    }
    set tech ""
    set scale [file_scale 1 1]
    set uses {}
    set rects {}
    set layer ""
    set use {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set word [lindex [split $line] 0]
        if {[dict size $use] && $word ni {timestamp transform box array}} {
            lappend uses [close_use $path $use]
            set use {}
        }
        switch -- $word {
            tech {
                set tech [lindex [split $line] 1]
            }
            magscale {
                if {![regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator] || $numerator == 0 || $denominator == 0} {
                    error "$path has an unread line: $line"
                }
                set scale [file_scale $numerator $denominator]
            }
            use {
                if {![regexp {^use\s+(\S+)\s+(\S+)(?:\s+(\S+))?$} $line -> cell id folder]} {
                    error "$path has an unread line: $line"
                }
                set use [dict create cell $cell id $id folder $folder]
            }
            array {
                error "$path places [dict get $use cell] as an array, which the ring check does not read"
            }
            transform {
                set values [lrange [split $line] 1 end]
                if {[llength $values] != 6} {
                    error "$path has an unread line: $line"
                }
                lassign $values a b c d e f
                foreach value [list $a $b $d $e] {
                    if {$value ni {-1 0 1}} {
                        error "$path has a transform that is no rotation or mirror: $line"
                    }
                }
                if {abs($a * $e - $b * $d) != 1 || $a * $b != 0 || $d * $e != 0} {
                    error "$path has a transform that is no rotation or mirror: $line"
                }
                dict set use transform [list $a $b [to_grid $path $scale $c] $d $e [to_grid $path $scale $f]]
            }
            << {
                if {![regexp {^<< (\S+) >>$} $line -> layer]} {
                    error "$path has an unread line: $line"
                }
            }
            rect {
                if {$layer in $types} {
                    set values [lrange [split $line] 1 end]
                    if {[llength $values] != 4} {
                        error "$path has an unread line: $line"
                    }
                    lappend rects [lmap value $values {to_grid $path $scale $value}]
                }
            }
        }
    }
    if {[dict size $use]} {
        lappend uses [close_use $path $use]
    }
    return [dict create tech $tech uses $uses rects $rects]
}

proc ring_check::close_use {path use} {
    if {![dict exists $use transform]} {
        error "$path places [dict get $use cell] without a transform"
    }
    return $use
}

# HIERARCHY
# The file of a subcell, from the folder its use names (relative to the
# parent's folder when it is not absolute) or else the top cell's folder.
proc ring_check::subcell_file {parent use} {
    variable folder
    set cell [dict get $use cell]
    set named [dict get $use folder]
    if {$named ne ""} {
        set named [string map [list {$PDK_ROOT} [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {$PDK_ROOT}}]] $named]
        set candidates [list [file join [file dirname $parent] $named $cell.mag] [file join $named $cell.mag]]
    } else {
        set candidates [list [file join $folder $cell.mag]]
    }
    foreach candidate $candidates {
        if {[file isfile $candidate]} {
            return [file normalize $candidate]
        }
    }
    error "no file for subcell $cell of [file tail $parent] (looked for [join $candidates {, }])"
}

proc ring_check::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

proc ring_check::apply {transform box} {
    lassign $transform a b c d e f
    lassign $box x0 y0 x1 y1
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# Every instance of the cells TAILS under the cell in PATH, as a list of
# cell, instance path and transform to the top.
proc ring_check::find_tails {path tails {transform {1 0 0 0 1 0}} {prefix ""} {tech ""}} {
    variable cells
    if {![dict exists $cells $path]} {
        dict set cells $path [read_mag $path {}]
    }
    set cell [dict get $cells $path]
    if {$tech ne "" && [dict get $cell tech] ne $tech} {
        error "[file tail $path] is drawn in [dict get $cell tech], but Magic has $tech loaded"
    }
    set found {}
    foreach use [dict get $cell uses] {
        set name [dict get $use cell]
        set instance $prefix[dict get $use id]
        set placed [compose $transform [dict get $use transform]]
        if {$name in $tails} {
            lappend found [list $name $instance $placed]
        }
        lappend found {*}[find_tails [subcell_file $path $use] $tails $placed $instance/ $tech]
    }
    return $found
}

# SHAPES
# Parts of RECT outside BOX, as up to four rectangles.
proc ring_check::outside {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    if {$x1 <= $bx0 || $x0 >= $bx1 || $y1 <= $by0 || $y0 >= $by1} {
        return [list $rect]
    }
    set parts {}
    if {$y0 < $by0} {
        lappend parts [list $x0 $y0 $x1 $by0]
    }
    if {$y1 > $by1} {
        lappend parts [list $x0 $by1 $x1 $y1]
    }
    set low [expr {max($y0, $by0)}]
    set high [expr {min($y1, $by1)}]
    if {$x0 < $bx0} {
        lappend parts [list $x0 $low $bx0 $high]
    }
    if {$x1 > $bx1} {
        lappend parts [list $bx1 $low $x1 $high]
    }
    return $parts
}

# Tap rectangles clipped to the band between BOX and OUTER.
proc ring_check::band_rects {rects box outer} {
    lassign $outer ox0 oy0 ox1 oy1
    set band {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set x0 [expr {max($x0, $ox0)}]
        set y0 [expr {max($y0, $oy0)}]
        set x1 [expr {min($x1, $ox1)}]
        set y1 [expr {min($y1, $oy1)}]
        if {$x1 > $x0 && $y1 > $y0} {
            lappend band {*}[outside [list $x0 $y0 $x1 $y1] $box]
        }
    }
    return $band
}

# Connected shapes among RECTS, as lists of rectangles. Rectangles that
# overlap or share a stretch of edge are one shape. A touch at a corner
# alone is no connection.
proc ring_check::shapes {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            set x_overlap [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set y_overlap [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {($x_overlap >= 0 && $y_overlap > 0) || ($x_overlap > 0 && $y_overlap >= 0)} {
                set root_i [root parent $i]
                set root_j [root parent $j]
                set parent($root_i) $root_j
            }
        }
    }
    set members [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend members [root parent $i] [lindex $rects $i]
    }
    return [dict values $members]
}

proc ring_check::root {parents_name i} {
    upvar 1 $parents_name parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

# Whether SHAPE alone separates BOX from the edge of OUTER. The band is cut
# into cells on a grid of the shape's own x and y coordinates; a flood from
# the box through the cells that the shape leaves free must not reach the
# outer edge. The flood passes diagonally between two cells that meet at a
# corner only, so a tap that closes through a single point counts as open.
proc ring_check::closed {shape box outer} {
    set xs [list [lindex $outer 0] [lindex $outer 2] [lindex $box 0] [lindex $box 2]]
    set ys [list [lindex $outer 1] [lindex $outer 3] [lindex $box 1] [lindex $box 3]]
    foreach rect $shape {
        lappend xs [lindex $rect 0] [lindex $rect 2]
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # CELL STATES
    set state [dict create]
    mark_cells state $xs $ys $box box
    foreach rect $shape {
        mark_cells state $xs $ys $rect tap
    }

    # FLOOD FROM THE BOX
    set queue {}
    dict for {key value} $state {
        if {$value eq "box"} {
            lappend queue $key
        }
    }
    set reached [dict create]
    for {set head 0} {$head < [llength $queue]} {incr head} {
        lassign [split [lindex $queue $head] ,] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set next_i [expr {$i + $di}]
            set next_j [expr {$j + $dj}]
            set next $next_i,$next_j
            if {[dict exists $state $next] || [dict exists $reached $next]} {
                continue
            }
            if {$next_i < 0 || $next_j < 0 || $next_i >= $columns || $next_j >= $rows} {
                return 0
            }
            dict set reached $next 1
            lappend queue $next
        }
    }
    return 1
}

# Marks the grid cells under RECT with VALUE.
proc ring_check::mark_cells {state_name xs ys rect value} {
    upvar 1 $state_name state
    lassign $rect x0 y0 x1 y1
    set i0 [lsearch -exact -integer -sorted $xs $x0]
    set i1 [lsearch -exact -integer -sorted $xs $x1]
    set j0 [lsearch -exact -integer -sorted $ys $y0]
    set j1 [lsearch -exact -integer -sorted $ys $y1]
    for {set i $i0} {$i < $i1} {incr i} {
        for {set j $j0} {$j < $j1} {incr j} {
            dict set state $i,$j $value
        }
    }
}

# Closed substrate rings in the band around BOX.
proc ring_check::count_rings {rects box} {
    variable clearance
    set margin [guapo::grid_units $clearance]
    lassign $box x0 y0 x1 y1
    set outer [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    set count 0
    foreach shape [shapes [band_rects $rects $box $outer]] {
        incr count [closed $shape $box $outer]
    }
    return $count
}

# FLAT TAPS
# Magic flattens the top into a scratch cell, saved beside the report and
# read back, since Magic has no command that lists a cell's rectangles.
proc ring_check::flat_taps {top scratch} {
    variable flat_name
    variable tap_types
    if {$flat_name in [magic::cellname list allcells]} {
        error "the layout holds a cell named $flat_name, the ring check's scratch name"
    }
    magic::load $top -silent
    magic::select top cell
    magic::flatten -nolabels $flat_name
    magic::load $flat_name -silent
    file delete -force $scratch
    file mkdir $scratch
    magic::save [file join $scratch $flat_name]
    set path [file join $scratch $flat_name.mag]
    if {![file isfile $path]} {
        error "Magic wrote no flattened copy of $top"
    }
    return [dict get [read_mag $path $tap_types] rects]
}

# CHECK
proc ring_check::run {top tails scratch} {
    variable grid_per_lambda
    variable folder
    variable tap_types

    # kit and units
    set technology [magic::tech name]
    guapo::use_kit [guapo::kit_of_technology $technology]
    # Magic answers an unknown layer with an empty string, not an error.
    foreach type $tap_types {
        if {[magic::tech layers $type] eq ""} {
            error "Magic technology $technology has no layer $type"
        }
    }
    lassign [magic::tech lambda] lambda_numerator lambda_denominator
    set lambda [expr {[magic::cif scale out] * $lambda_denominator / $lambda_numerator}]
    set grid_per_lambda [expr {round($lambda / [guapo::fact grid])}]
    if {$grid_per_lambda < 1 || abs($grid_per_lambda * [guapo::fact grid] - $lambda) > 1e-6} {
        error "Magic's lambda of $lambda um is no whole number of [guapo::fact grid] um grid steps"
    }

    # Magic looks in its working folder first, so it works in the top
    # cell's folder and reads the files that the hierarchy walk reads.
    set folder [file dirname $top]
    set name [file rootname [file tail $top]]
    cd $folder
    magic::addpath $folder
    set tech [dict get [read_mag $top {}] tech]
    if {$tech ne $technology} {
        error "[file tail $top] is drawn in '$tech', but Magic has $technology loaded"
    }
    set instances [find_tails $top $tails {1 0 0 0 1 0} "" $technology]
    set rects [flat_taps $name $scratch]

    set failed 0
    foreach tail $tails {
        set placed [lsearch -all -inline -index 0 -exact $instances $tail]
        if {![llength $placed]} {
            say "ring check: FAIL $tail has no instance under $name"
            set failed 1
            continue
        }
        set own_box [guapo::cell_box $tail]
        foreach instance [lsort -index 1 $placed] {
            set box [apply [lindex $instance 2] $own_box]
            set count [count_rings $rects $box]
            set where "[guapo::microns [lindex $box 0]] [guapo::microns [lindex $box 1]] um"
            if {$count == 1} {
                say "ring check: ok $tail at $where has $count closed substrate rings"
            } else {
                say "ring check: FAIL $tail at $where has $count closed substrate rings, expected 1"
                set failed 1
            }
        }
    }
    return [expr {!$failed}]
}

# MAIN
# Magic exits 0 after a Tcl error, so the report's last line is the only
# verdict. The report is deleted before anything else, and "ring check
# passed" is written last, after every tail passed.
if {![info exists ::env(RING_REPORT)] || $::env(RING_REPORT) eq ""} {
    puts "ring check failed: RING_REPORT is not set"
} else {
    set ring_check_path [file normalize $::env(RING_REPORT)]
    set ring_check_scratch [file rootname $ring_check_path]_flat
    file delete -force $ring_check_path
    if {[catch {
        source [file join [file dirname [info script]] primitives common.tcl]
        file mkdir [file dirname $ring_check_path]
        set ring_check::report [open $ring_check_path w]
        lassign [ring_check::read_environment] ring_check_top ring_check_tails
        set ring_check_passed [ring_check::run $ring_check_top $ring_check_tails $ring_check_scratch]
    } message]} {
        ring_check::say "ring check failed: $message"
    } elseif {$ring_check_passed} {
        ring_check::say "ring check passed"
    } else {
        ring_check::say "ring check failed"
    }
    if {$ring_check::report ne ""} {
        close $ring_check::report
    }
    file delete -force $ring_check_scratch
}
quit -noprompt
