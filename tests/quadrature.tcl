set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases quadrature]
set work [file join $root build tests quadrature]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] quadrature

source [file join $root tests measure.tcl]

# THE MEASURE ALONE
set frequency 403.5e6

# Q lagging by 93 degrees, read over 71 periods
set figures [run_case clean [case_text clean]]
expect_value $figures clean_ok 1 0
expect_value $figures clean_err 3 1e-3
expect_value $figures clean_delay 93 1e-3
expect_relative $figures clean_hz $frequency 1e-6
expect_value $figures clean_periods 71 0
expect_relative $figures clean_i_vpp 0.3 1e-4
expect_relative $figures clean_q_vpp 0.28 1e-4

# just past the rows' limits on either side, each window reading only its
# own swing
set figures [run_case limits [case_text limits]]
foreach side {above below} error {5.1 -5.1} swing {0.3 0.2} {
    expect_value $figures ${side}_ok 1 0
    expect_value $figures ${side}_err $error 1e-3
    expect_relative $figures ${side}_i_vpp $swing 1e-4
}

# either side of the wrap at 270 degrees, where Q leads by 90, and either
# side of a Q crossing that meets the I crossing
set figures [run_case wrap [case_text wrap]]
foreach lag {269 271 1 359} error {179 -179 -89 -91} {
    expect_value $figures lag${lag}_err $error 1e-3
    expect_value $figures lag${lag}_delay $lag 1e-3
}

# the same shape with a third harmonic in I and Q
set figures [run_case distorted [case_text distorted]]
expect_value $figures distorted_ok 1 0
expect_value $figures distorted_err 3 1e-3

# offsets of 0.1 and -0.05 of the amplitude on I and Q move the rising
# crossings by asin(0.1) and asin(0.05) and leave the edge mean; Q in phase
# with I and offset so that its rising edge comes 2 degrees before or after
# the I edge and its falling edge as much after or before, which the edge
# mean takes across the wrap
set figures [run_case offsets [case_text offsets]]
expect_value $figures offset_err [expr {3 + (asin(0.1) + asin(0.05)) * 180 / acos(-1)}] 1e-3
expect_value $figures offset_edges_err 3 1e-3
expect_relative $figures offset_i 0.015 1e-3
expect_relative $figures offset_q -0.0075 1e-3
foreach prefix {upward downward} error {-92 -88} {
    expect_value $figures ${prefix}_err $error 1e-3
    expect_value $figures ${prefix}_edges_err -90 1e-3
}

# two periods in the window are decided, one is not
set figures [run_case periods [case_text periods]]
expect_value $figures two_ok 1 0
expect_value $figures two_err 3 1e-3
expect_value $figures two_periods 2 0
expect_value $figures one_ok 0 0
expect_value $figures one_err 180 0

# a gap of 0.9 period between either end of the window and the nearest I
# crossing is decided, 1.1 periods is not
set figures [run_case coverage [case_text coverage]]
foreach end {open close} {
    expect_value $figures ${end}_inside_ok 1 0
    expect_value $figures ${end}_inside_err 3 1e-3
    expect_value $figures ${end}_outside_ok 0 0
    expect_value $figures ${end}_outside_err 180 0
}

# I latched, Q latched, and both stopping inside the window
set figures [run_case dead [case_text dead]]
foreach prefix {latched_i latched_q stopped} {
    expect_value $figures ${prefix}_ok 0 0
    expect_value $figures ${prefix}_err 180 0
    expect_value $figures ${prefix}_hz 0 0
}

# Q crossings that do not pair one to one with the I crossings
set figures [run_case pairing [case_text pairing]]
foreach prefix {apart q_stopped} {
    expect_value $figures ${prefix}_ok 0 0
    expect_value $figures ${prefix}_err 180 0
}

# missing and garbled inputs
expect_refused no_start [case_text no_start] "quadrature_start is not set"
expect_refused no_stop [case_text no_stop] "quadrature_stop is not set"
expect_refused bad_start [case_text bad_start] "quadrature_start is not a time: soon"
expect_refused bad_stop [case_text bad_stop] "quadrature_stop is not a time after quadrature_start"
expect_refused no_node [case_text no_node] "quadrature cannot read the I and Q differences"

# THE BENCH ON A BEHAVIOURAL RING
# The netlisted bench runs with linear stand-ins for the kit's devices and
# the ring of ring.spice in place of the VCO, so no model is needed. FORM
# is the value of short_form and FINE that of step_fine, each left unset
# when empty.
proc bench_deck {kit form fine parameters} {
    global root cases
    set path [file join $root build benches $kit tb_quadrature.spice]
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set end [lsearch -exact $lines "**.ends"]
    if {$end < 0} {
        error "$path has no end of its top level"
    }
    set deck [list "* quadrature bench on a behavioural ring, $kit"]
    dict for {name number} $parameters {
        lappend deck ".param $name=$number"
    }
    lappend deck ".include [file join $cases devices_$kit.spice]"
    lappend deck ".control"
    if {$form ne ""} {
        lappend deck "set short_form = $form"
    }
    if {$fine ne ""} {
        lappend deck "set step_fine = $fine"
    }
    lappend deck ".endc"
    lappend deck {*}[lrange $lines 1 [expr {$end - 1}]]
    lappend deck ".include [file join $cases ring.spice]" ".end"
    return [join $deck \n]
}

# A settled ring ends at the first check, 2 windows and 2 periods of
# 403.5 MHz after the windows start: 100 ns and 10 cycles in the short
# form, 200 ns and 25 cycles in the full form. A ring that never settles
# runs 10 windows.
set period [expr {1 / $frequency}]
set settled_ns [dict create 1 [expr {1e9 * (100e-9 + 22 * $period)}] 0 [expr {1e9 * (200e-9 + 52 * $period)}]]
set stop_ns [dict create 1 [expr {1e9 * (100e-9 + 102 * $period)}] 0 [expr {1e9 * (200e-9 + 252 * $period)}]]

foreach kit {sky130 sg13g2} {
    set base [dict create ring_level 0.7 ring_f0 410e6 ring_slope 0 ring_lag 93 ring_i_swing 0.4 \
        ring_q_swing 0.38 ring_dead_below 0]

    # a lag of 93 degrees in both forms, and with the fine step; the offsets
    # leave out up to two steps at each end, about 0.05 mV on Q
    foreach {form fine} {1 "" 0 "" 1 1} {
        set case ${kit}_lag93_form${form}[expr {$fine eq "" ? "" : "_fine$fine"}]
        set figures [run_case $case [bench_deck $kit $form $fine $base]]
        expect_value $figures err_deg 3 1e-3 $case
        expect_value $figures edges_err_deg 3 1e-3 $case
        expect_value $figures i_offset_mv 0 0.1 $case
        expect_value $figures q_offset_mv 0 0.1 $case
        expect_relative $figures f_mhz 410 1e-6 $case
        expect_relative $figures i_vpp_mv 400 1e-3 $case
        expect_relative $figures q_vpp_mv 380 1e-3 $case
        expect_value $figures cycles [expr {$form == 1 ? 20 : 50}] 0 $case
        expect_value $figures sim_ns [dict get $settled_ns $form] 0.02 $case
    }

    # just past the rows' limits, and Q leading by 89 degrees
    foreach lag {95.1 84.9 271} error {5.1 -5.1 -179} {
        set case ${kit}_lag[string map {. _} $lag]
        set figures [run_case $case [bench_deck $kit 1 "" [dict replace $base ring_lag $lag]]]
        expect_value $figures err_deg $error 1e-3 $case
        expect_value $figures edges_err_deg $error 1e-3 $case
    }

    # a dead ring, and a ring whose frequency rises by 0.1 % in each
    # 10-cycle window
    foreach {name change} [list dead {ring_dead_below 1} drifting [list ring_slope [expr {1e-3 * 410e6 / (10 / 410e6)}]]] {
        set case ${kit}_$name
        set figures [run_case $case [bench_deck $kit 1 "" [dict replace $base {*}$change]]]
        expect_value $figures err_deg 180 0 $case
        expect_value $figures edges_err_deg 180 0 $case
        expect_value $figures f_mhz 0 0 $case
        if {$name eq "dead"} {
            foreach figure {cycles i_vpp_mv q_vpp_mv} {
                expect_value $figures $figure 0 0 $case
            }
        }
        expect_value $figures sim_ns [dict get $stop_ns 1] 0.02 $case
    }

    # the form unset and garbled, and the fine step garbled
    expect_refused ${kit}_no_form [bench_deck $kit "" "" $base] "short_form is neither 0 nor 1"
    expect_refused ${kit}_bad_form [bench_deck $kit 2 "" $base] "short_form is neither 0 nor 1: 2"
    expect_refused ${kit}_bad_fine [bench_deck $kit 1 half $base] "step_fine is neither 0 nor 1: half"
}

harness_close
