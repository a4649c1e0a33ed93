set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives common.tcl]
source [file join $root tests harness.tcl]

set kit [guapo::kit_of_technology [magic::tech name]]
guapo::use_kit $kit
set work [file join $root build tests rings_$kit]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] rings_$kit
set cases [file join $root tests cases rings $kit]
set check [file join $root layout check_rings.tcl]

# RUNS
# The check runs in a Magic of its own, as make runs it, with only the
# RING_ variables given. A stale "passed" report is written first, so a
# run that leaves it in place fails.
proc run_check {label environment} {
    global root kit work check
    set report [file join $work $label.txt]
    set file [open $report w]
    puts $file "ring check passed"
    close $file

    set saved [array get ::env RING_*]
    foreach name [array names ::env RING_*] {
        unset ::env($name)
    }
    array set ::env [dict merge [dict create RING_REPORT $report] $environment]
    set log [file join $work $label.log]
    set status [catch {exec magic -dnull -noconsole -rcfile [file join $root kits $kit.magicrc] $check < /dev/null >& $log} message]
    foreach name [array names ::env RING_*] {
        unset ::env($name)
    }
    array set ::env $saved
    if {$status} {
        record ${label}_magic_ran 0 "($message)"
    }
    return [read_lines $report]
}

proc read_lines {path} {
    if {![file exists $path]} {
        return {}
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    return $lines
}

proc fixture {name {tails vco_tail_i}} {
    global cases
    return [dict create RING_TOP [file join $cases $name.mag] RING_TAILS $tails]
}

proc passed {lines} {
    return [expr {[lindex $lines end] eq "ring check passed"}]
}

# Closed rings reported around the instance of CELL, or "none".
proc rings_of {lines cell} {
    foreach line $lines {
        if {[regexp "^ring check: (ok|FAIL) $cell at \\S+ \\S+ um has (\[0-9\]+) closed substrate rings" $line -> verdict count]} {
            return $count
        }
    }
    return none
}

# Lower left corner of CELL's instance in microns, as the report gives it.
proc position_of {lines cell} {
    foreach line $lines {
        if {[regexp "^ring check: (ok|FAIL) $cell at (\\S+) (\\S+) um" $line -> verdict x y]} {
            return [list $x $y]
        }
    }
    return none
}

# A run that must fail, with a last line that matches PATTERN.
proc expect_failure {name lines pattern} {
    if {[passed $lines]} {
        record $name 0 "(passed: [join $lines { / }])"
    } elseif {![string match $pattern [lindex $lines end]]} {
        record $name 0 "(last line '[lindex $lines end]', expected '$pattern')"
    } else {
        record $name 1
    }
}

# FIXTURES
set lines [run_check clean [fixture rings_clean]]
record clean_passes [passed $lines] "([join $lines { / }])"
expect_equal clean_counts_one 1 [rings_of $lines vco_tail_i]
set log_lines [lsearch -all -inline [read_lines [file join $work clean.log]] {ring check*}]
expect_equal clean_report_on_stdout $lines $log_lines
record clean_scratch_removed [expr {![file exists [file join $work clean_flat]]}] "([file join $work clean_flat] is left)"

foreach {fixture count} {rings_filler 0 rings_outer 0 rings_gap 0 rings_corner 0 rings_nested 2 rings_band_edge 0} {
    set case [string range $fixture 6 end]
    set lines [run_check $case [fixture $fixture]]
    expect_failure ${case}_fails $lines "ring check failed"
    expect_equal ${case}_counts_$count $count [rings_of $lines vco_tail_i]
    record ${case}_message [expr {[lsearch -glob $lines "ring check: FAIL vco_tail_i at * has $count closed substrate rings*"] >= 0}] \
        "(no 'has $count closed' line: [join $lines { / }])"
}

set lines [run_check band_inside [fixture rings_band_inside]]
record band_inside_passes [passed $lines] "([join $lines { / }])"
expect_equal band_inside_counts_one 1 [rings_of $lines vco_tail_i]

# TWO TAILS
# The second tail sits turned and mirrored in a block of its own. Its
# position must be the one Magic gives the instance, in both orders of
# RING_TAILS.
set here [pwd]
cd $cases
magic::load rings_pair -silent
magic::units microns
magic::select clear
magic::select cell tail_block_q_0/vco_tail_q_0
set placed [lmap value [lrange [magic::box values] 0 1] {format %.3f $value}]
cd $here
foreach order {{vco_tail_i vco_tail_q} {vco_tail_q vco_tail_i}} case {pair pair_reversed} {
    set lines [run_check $case [fixture rings_pair $order]]
    record ${case}_passes [passed $lines] "([join $lines { / }])"
    expect_equal ${case}_counts_i 1 [rings_of $lines vco_tail_i]
    expect_equal ${case}_counts_q 1 [rings_of $lines vco_tail_q]
    expect_equal ${case}_position_q $placed [position_of $lines vco_tail_q]

    set lines [run_check ${case}_open [fixture rings_pair_open $order]]
    expect_failure ${case}_open_fails $lines "ring check failed"
    expect_equal ${case}_open_counts_i 1 [rings_of $lines vco_tail_i]
    expect_equal ${case}_open_counts_q 0 [rings_of $lines vco_tail_q]
}

# INPUTS
set lines [run_check missing_top [dict create RING_TOP [file join $cases rings_none.mag] RING_TAILS vco_tail_i]]
expect_failure missing_top_fails $lines "ring check failed: no top cell file*"

set lines [run_check absent_tail [fixture rings_clean {vco_tail_i vco_tail_x}]]
expect_failure absent_tail_fails $lines "ring check failed"
record absent_tail_named [expr {"ring check: FAIL vco_tail_x has no instance under rings_clean" in $lines}] "([join $lines { / }])"

set lines [run_check only_absent_tail [fixture rings_clean vco_tail_q]]
expect_failure only_absent_tail_fails $lines "ring check failed"

set lines [run_check unknown_variable [dict merge [fixture rings_clean] {RING_TAIL vco_tail_i}]]
expect_failure unknown_variable_fails $lines "ring check failed: unknown environment variable RING_TAIL *"

set lines [run_check empty_tails [fixture rings_clean { }]]
expect_failure empty_tails_fail $lines "ring check failed: RING_TAILS is not set"

set lines [run_check garbled_tails [fixture rings_clean {vco_tail_i;vco_tail_q}]]
expect_failure garbled_tails_fail $lines "ring check failed: RING_TAILS holds *"

set lines [run_check repeated_tail [fixture rings_clean {vco_tail_i vco_tail_i}]]
expect_failure repeated_tail_fails $lines "ring check failed: RING_TAILS names vco_tail_i twice"

set lines [run_check no_mag [dict create RING_TOP [file join $cases .. make_fixtures.tcl] RING_TAILS vco_tail_i]]
expect_failure no_mag_fails $lines "ring check failed: RING_TOP * is not a .mag file"

run_check no_report [dict merge [fixture rings_clean] {RING_REPORT ""}]
set log_lines [lsearch -all -inline [read_lines [file join $work no_report.log]] {ring check*}]
expect_equal no_report_fails {{ring check failed: RING_REPORT is not set}} $log_lines

set other [lindex [lsearch -all -inline -not -exact [guapo::known_kits] $kit] 0]
set lines [run_check other_kit [dict create RING_TOP [file join $root tests cases rings $other rings_clean.mag] RING_TAILS vco_tail_i]]
expect_failure other_kit_fails $lines "ring check failed: rings_clean.mag is drawn in *"

# GARBLED CELLS
# Copies of the clean fixture, cut short or with a use that has lost its
# transform.
proc garbled_copy {label edit} {
    global cases work
    set folder [file join $work $label]
    file mkdir $folder
    foreach path [glob -directory $cases *.mag] {
        file copy $path $folder
    }
    set path [file join $folder rings_clean.mag]
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set file [open $path w]
    puts $file [join [{*}$edit $lines] \n]
    close $file
    return [dict create RING_TOP $path RING_TAILS vco_tail_i]
}

set lines [run_check cut_short [garbled_copy cut_short {apply {lines {lrange $lines 0 end-3}}}]]
expect_failure cut_short_fails $lines "ring check failed: * has no end line"

set lines [run_check no_transform [garbled_copy no_transform {apply {lines {lsearch -all -inline -not -glob $lines transform*}}}]]
expect_failure no_transform_fails $lines "ring check failed: * without a transform"

# THE DRAWN VCO
# Each tail of the generated VCO has its one ring.
set drawn [file join $root build layout $kit vco vco.mag]
if {[file exists $drawn]} {
    set lines [run_check drawn_vco [dict create RING_TOP $drawn RING_TAILS "vco_tail_i vco_tail_q"]]
    record drawn_vco_passes [passed $lines] "([join $lines {; }])"
    foreach tail {vco_tail_i vco_tail_q} {
        expect_equal drawn_vco_${tail}_rings 1 [rings_of $lines $tail]
    }
} else {
    record drawn_vco_passes 0 "(no $drawn: run make layout first)"
}

harness_close
quit -noprompt
