set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases startup]
set work [file join $root build tests startup]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] startup

source [file join $root tests case_files.tcl]

# CASES
# The sines run at 403.5 MHz with 300 mV of amplitude on IP - IN, and a
# level switched at a rising zero crossing is first met where the sine
# reaches it. Crossings are interpolated, so they hold within a
# picosecond at a 12.39 ps step.
set frequency 403.5e6
set period [expr {1 / $frequency}]
set omega [expr {2 * acos(-1) * $frequency}]
set from 10e-9
set picosecond 1e-12

# switched on at 20 periods; the windows start at 100 ns, or at the onset
# when startup_windows lies before it
set figures [run_case step]
set reach [expr {20 * $period + asin(0.9) / $omega}]
expect_value $figures step_t_osc [expr {$reach - $from}] $picosecond
expect_value $figures step_onset [expr {20 * $period + asin(0.02 / 0.3) / $omega}] $picosecond
expect_relative $figures step_vpp 0.6 5e-3
expect_relative $figures step_hz $frequency 1e-4
expect_value $figures step_ok 1 0
expect_value $figures step_done 1 0
expect_value $figures step_end [expr {91 * $period}] $picosecond
expect_value $figures early_t_osc [expr {$reach - $from}] $picosecond
expect_value $figures early_end [expr {71 * $period}] $picosecond

# the same with IP - IN first swinging low
set figures [run_case falling]
expect_value $figures falling_t_osc [expr {$reach - $from}] $picosecond
expect_value $figures falling_onset [expr {20 * $period + asin(0.02 / 0.3) / $omega}] $picosecond
expect_value $figures falling_ok 1 0

# plateaus at 19 mV and at 89 % are passed by, at 21 mV and 91 % taken
set figures [run_case below]
expect_value $figures below_onset [expr {24 * $period + asin(0.02 / (0.89 * 0.3)) / $omega}] $picosecond
expect_value $figures below_t_osc [expr {36 * $period + asin(0.9) / $omega - $from}] $picosecond
expect_value $figures below_ok 1 0
set figures [run_case above]
expect_value $figures above_onset [expr {12 * $period + asin(0.02 / 0.021) / $omega}] $picosecond
expect_value $figures above_t_osc [expr {24 * $period + asin(0.9 / 0.91) / $omega - $from}] $picosecond
expect_value $figures above_ok 1 0

# exponential growth with an overshoot: the first crossing, on the rise,
# counts. The times come from the same envelope stepped at 10 fs.
set figures [run_case growth]
expect_value $figures growth_t_osc 18.8868e-9 $picosecond
expect_value $figures growth_onset 21.3979e-9 $picosecond
expect_relative $figures growth_vpp 0.6 5e-3
expect_value $figures growth_ok 1 0

# a burst before startup_from is left out; a ring already at its
# amplitude at startup_from has started at once
set figures [run_case before]
expect_value $figures before_t_osc [expr {48 * $period + asin(0.9) / $omega - $from}] $picosecond
expect_value $figures before_onset [expr {48 * $period + asin(0.02 / 0.3) / $omega}] $picosecond
expect_value $figures before_ok 1 0
set figures [run_case already]
expect_value $figures already_t_osc 0 0
expect_value $figures already_onset [value $figures already_from] $picosecond
expect_value $figures already_ok 1 0

# DEAD AND UNSETTLED RINGS
# None settles. A drifting ring is done after settle's ten windows; the
# others go on waiting to the caller's end of the run.
foreach {name onset windows done} {latched 10e-9 0 0 stops 10e-9 0 0 drift 10e-9 10 1 quiet -1 - 0 small -1 - 0} {
    set figures [run_case $name]
    foreach figure {t_osc vpp hz ok} {
        expect_value $figures ${name}_$figure 0 0
    }
    expect_value $figures ${name}_done $done 0
    expect_value $figures ${name}_onset $onset $picosecond
    if {$windows ne "-"} {
        expect_value $figures ${name}_windows $windows 0
    }
}

# MISSING AND GARBLED INPUTS
expect_refused no_from "startup_from is not set"
expect_refused bad_from "startup_from is not a time: soon"
expect_refused no_windows "startup_windows is not set"
expect_refused bad_windows "startup_windows is not a time: later"
expect_refused no_settle "startup_settle is not set"
expect_refused wrong_settle "the settle script did not run: $root/tests/cases/startup/stand_in.spice"
expect_refused no_node "startup cannot read the I output difference"

harness_close
