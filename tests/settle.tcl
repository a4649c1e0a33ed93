set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases settle]
set work [file join $root build tests settle]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] settle

source [file join $root tests case_files.tcl]

# CASES
set frequency 403.5e6
set period [expr {1 / $frequency}]

# a clean 300 mVpp sine accepted at the first pair; the first crossing
# after 10 ns is the fifth, so the pair ends at the 55th
set figures [run_case clean]
expect_relative $figures clean_hz $frequency 1e-4
expect_relative $figures clean_vpp 0.3 5e-3
# Crossings taken at the sample after them read 27 ppm high at this step,
# so 1 ppm shows that they are interpolated.
expect_near clean_hz_interpolated $frequency [value $figures clean_hz] [expr {$frequency * 1e-6}]
expect_value $figures clean_ok 1 0
expect_value $figures clean_windows 2 0
expect_value $figures clean_end [expr {55 * $period}] 1e-12

# a frequency rising by 0.1 % each window is never accepted
set figures [run_case drift]
expect_value $figures drift_ok 0 0
expect_value $figures drift_windows 10 0
expect_value $figures drift_hz 0 0
expect_value $figures drift_vpp 0 0

# windows 3 and 4 differ by 0.7 % in amplitude, 2 and 3 by 2.4 %
set figures [run_case settling]
expect_value $figures settling_ok 1 0
expect_value $figures settling_windows 4 0
expect_relative $figures settling_hz $frequency 1e-4
expect_relative $figures settling_vpp 0.3 0.01
expect_value $figures settling_end [expr {105 * $period}] 1e-12

# no crossing at all, then a ring that stops inside its second window
set figures [run_case dead]
foreach prefix {latched stopped} windows {0 1} {
    expect_value $figures ${prefix}_ok 0 0
    expect_value $figures ${prefix}_windows $windows 0
    expect_value $figures ${prefix}_hz 0 0
    expect_value $figures ${prefix}_vpp 0 0
}

# IN leading IP by 120 degrees: the difference is sqrt(3) times one side
set figures [run_case sense]
foreach prefix {forward reverse} {
    expect_value $figures ${prefix}_ok 1 0
    expect_relative $figures ${prefix}_hz $frequency 1e-4
    expect_relative $figures ${prefix}_vpp [expr {0.15 * sqrt(3)}] 5e-3
}

# a 1.2 % step in amplitude waits for the next pair, a 0.8 % step is taken
# at once
set figures [run_case swing]
expect_value $figures swing_outside_ok 1 0
expect_value $figures swing_outside_windows 3 0
expect_relative $figures swing_outside_vpp [expr {0.3 * 1.012}] 5e-3
expect_value $figures swing_inside_ok 1 0
expect_value $figures swing_inside_windows 2 0
expect_relative $figures swing_inside_vpp [expr {0.3 * 1.008}] 5e-3

# the same for 0.025 % and 0.015 % in frequency; the pair taken at once
# reads the mean of its two windows
set figures [run_case pull]
expect_value $figures pull_outside_ok 1 0
expect_value $figures pull_outside_windows 3 0
expect_relative $figures pull_outside_hz [expr {$frequency * 1.00025}] 1e-6
expect_value $figures pull_inside_ok 1 0
expect_value $figures pull_inside_windows 2 0
expect_relative $figures pull_inside_hz [expr {$frequency * 2 / (1 + 1 / 1.00015)}] 1e-6

# two measurements in one transient, bounded by settle_stop
set figures [run_case chain]
expect_value $figures before_ok 1 0
expect_relative $figures before_hz 400e6 1e-4
record before_end_in_bound [expr {[string is double -strict [value $figures before_end]] && [value $figures before_end] <= 300e-9}] \
    "(got '[value $figures before_end]')"
expect_value $figures after_ok 1 0
expect_relative $figures after_hz 410e6 1e-4

# noise-level steps must not divide by zero
set figures [run_case noise]
expect_value $figures noise_ok 1 0
expect_relative $figures noise_hz $frequency 1e-4

# MISSING INPUTS
expect_refused no_start "settle_start is not set"
expect_refused bad_start "settle_start is not a time: soon"
expect_refused no_node "settle cannot read the output difference"

# MAXIMUM STEP
foreach {name expected} {step_unset 12e-12 step_coarse 12e-12 step_fine 6e-12} {
    set figures [run_case $name]
    expect_relative $figures ${name}_step $expected 1e-9
}
expect_refused step_two "step_fine is neither 0 nor 1: 2"
expect_refused step_garbled "step_fine is neither 0 nor 1: half"

# GARBLED AND MISSING VALUES
set garbled [parse_figures "a = 4.0350x08\nb = nan\nc = 1.0\nc = 1.0\nd = -inf\ne = \nf = 2.5e-3"]
foreach name {a b c d e missing} {
    expect_equal reader_refuses_$name "" [value $garbled $name]
}
expect_equal reader_takes_plain 2.5e-3 [value $garbled f]

harness_close
