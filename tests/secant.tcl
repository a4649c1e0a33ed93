set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases secant]
set work [file join $root build tests secant]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] secant

source [file join $root tests measure.tcl]

# THE SEARCH ALONE
# The cases search over the sky130 bias range.
set low 0.7764e-6
set nominal 0.9404e-6
set high 1.204e-6

# f rising as IBIAS^0.8: the second run lies half way to the end of the
# range on the target's side, and the secant of the log-log line is exact
set figures [run_case rising [case_text rising]]
expect_relative $figures up_bias1 $nominal 1e-5
expect_relative $figures up_bias2 [expr {sqrt($nominal * $high)}] 1e-5
expect_relative $figures up_bias3 1e-6 1e-5
expect_value $figures up_met 1 0
expect_value $figures up_count 3 0
expect_relative $figures up_hz 403.5e6 1e-9
expect_relative $figures up_first_hz [expr {403.5e6 * pow($nominal / 1e-6, 0.8)}] 1e-9
expect_relative $figures down_bias2 [expr {sqrt($nominal * $low)}] 1e-5
expect_relative $figures down_bias3 0.85e-6 1e-5
expect_value $figures down_met 1 0
expect_value $figures down_count 3 0

# a curved law met in 4 runs, and missed when only 3 are allowed
set figures [run_case curved [case_text curved]]
expect_value $figures five_met 1 0
expect_value $figures five_count 4 0
expect_value $figures five_hz 403.5e6 50e3
expect_value $figures three_met 0 0
expect_value $figures three_count 3 0
set hz [value $figures three_hz]
record three_hz_outside [expr {[string is double -strict $hz] && abs($hz - 403.5e6) > 50e3}] "(got '$hz')"

# a flat law 49 kHz away is met at once, 51 kHz away it is held after the
# second run
set figures [run_case edge [case_text edge]]
foreach side {above below} {
    expect_value $figures ${side}_in_met 1 0
    expect_value $figures ${side}_in_count 1 0
    expect_value $figures ${side}_out_met 0 0
    expect_value $figures ${side}_out_count 2 0
}

# a falling law ends at the second run; a target beyond either end of the
# range holds the search there
set figures [run_case held [case_text held]]
expect_value $figures falling_met 0 0
expect_value $figures falling_count 2 0
expect_relative $figures falling_bias [expr {sqrt($nominal * $low)}] 1e-9
expect_value $figures high_met 0 0
expect_value $figures high_count 3 0
expect_relative $figures high_bias $high 1e-9
expect_value $figures low_met 0 0
expect_value $figures low_count 3 0
expect_relative $figures low_bias $low 1e-9

# a ring that stops at the second run, and one that never starts
set figures [run_case dead [case_text dead]]
expect_value $figures stops_met 0 0
expect_value $figures stops_count 2 0
expect_value $figures stops_hz 0 0
expect_relative $figures stops_first_hz [expr {403.5e6 * pow($nominal / 0.9e-6, 0.7)}] 1e-9
expect_value $figures latched_met 0 0
expect_value $figures latched_count 1 0
expect_value $figures latched_first_hz 0 0

# missing and garbled inputs
expect_refused no_target [case_text no_target] "secant_target is not a frequency"
expect_refused bad_tolerance [case_text bad_tolerance] "secant_tolerance is not a frequency: wide"
expect_refused bad_range [case_text bad_range] "secant_low, secant_nominal and secant_high are not a rising range"
expect_refused bad_runs [case_text bad_runs] "secant_runs is not a count of at least 2: 4.5"
expect_refused no_frequency [case_text no_frequency] "secant_hz holds no frequency of the last run"

# THE CARRIER DECK ON A BEHAVIOURAL RING
# The netlisted bench runs with linear stand-ins for the kit's devices and
# the ring of ring.spice in place of the VCO, so no model is needed. FORM
# is the value of short_form, or empty to leave it unset.
proc carrier_deck {kit form parameters} {
    global root cases
    set path [file join $root build benches $kit tb_carrier.spice]
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set end [lsearch -exact $lines "**.ends"]
    if {$end < 0} {
        error "$path has no end of its top level"
    }
    set deck [list "* carrier deck on a behavioural ring, $kit"]
    dict for {name number} $parameters {
        lappend deck ".param $name=$number"
    }
    lappend deck ".include [file join $cases devices_$kit.spice]"
    if {$form ne ""} {
        lappend deck ".control" "set short_form = $form" ".endc"
    }
    lappend deck {*}[lrange $lines 1 [expr {$end - 1}]]
    lappend deck ".include [file join $cases ring.spice]" ".end"
    return [join $deck \n]
}

proc ring_hz {parameters bias} {
    dict with parameters {
        set ratio [expr {$bias / $ring_i0}]
        set jump [expr {$bias > $ring_i0 ? $ring_jump : ($bias < $ring_i0 ? -$ring_jump : 0)}]
        return [expr {$ring_f0 * pow($ratio, $ring_alpha) * (1 + $ring_beta * pow(log($ratio), 2)) + $jump}]
    }
}

foreach kit {sky130 sg13g2} {
    set sizes [interp create]
    $sizes eval [list source [file join $root design $kit sizes.tcl]]
    set vdd [$sizes eval {set ::vdd}]
    set ratio_n [$sizes eval {set ::mirror_ratio}]
    set nominal [$sizes eval {set ::ibias_nom}]
    interp delete $sizes
    set base [dict create ring_ratio_n $ratio_n ring_level 0.7 ring_i_swing 0.4 ring_q_swing 0.38 \
        ring_dead_below 0 ring_f0 403.5e6 ring_i0 0.98e-6 ring_alpha 0.7 ring_beta 0.3 ring_jump 0]

    # a curved law met within 4 runs, in both forms and with either swing
    # the smaller; power and ratio follow the ring's 2 N IBIAS
    foreach {form swings} {0 {0.4 0.38} 0 {0.38 0.4} 1 {0.4 0.38}} {
        lassign $swings i_swing q_swing
        set parameters [dict replace $base ring_i_swing $i_swing ring_q_swing $q_swing]
        set case ${kit}_met_form${form}_i[expr {round($i_swing * 1000)}]
        set figures [run_case $case [carrier_deck $kit $form $parameters]]
        expect_at_most $figures runs 4 $case
        expect_at_most $figures offset_khz 50 $case
        expect_value $figures f_mhz 403.5 0.05 $case
        expect_relative $figures f_nom_mhz [expr {[ring_hz $parameters $nominal] / 1e6}] 1e-5 $case
        expect_relative $figures swing_mvpp [expr {1000 * min($i_swing, $q_swing)}] 1e-3 $case
        expect_relative $figures ratio [expr {$ratio_n + 0.5}] 1e-4 $case
        set bias [value $figures ibias_ua]
        set power [expr {[string is double -strict $bias] ? $vdd * (2 * $ratio_n + 1) * $bias : 0}]
        expect_relative $figures p_supply_uw $power 1e-4 $case
    }

    # a law that jumps by 102 kHz across the target is never met; the search
    # ends after 5 runs about 60 kHz away (58.6 kHz on sky130, 65.0 kHz on
    # sg13g2), in both forms, and prints the out-of-limit power and swing
    foreach form {0 1} {
        set case ${kit}_missed_form$form
        set parameters [dict replace $base ring_i0 0.97e-6 ring_alpha 0.05 ring_beta 0 ring_jump 51e3]
        set figures [run_case $case [carrier_deck $kit $form $parameters]]
        expect_value $figures runs 5 0 $case
        expect_value $figures offset_khz 60.5 9.5 $case
        expect_value $figures p_supply_uw 1e6 0 $case
        expect_value $figures swing_mvpp 0 0 $case
    }

    # a ring dead at every bias, and one dead below 0.97 IBIAS_nom that the
    # second run reaches
    set case ${kit}_dead
    set figures [run_case $case [carrier_deck $kit 0 [dict replace $base ring_dead_below 1]]]
    foreach {name expected} {runs 1 f_mhz 0 f_nom_mhz 0 offset_khz 403500 p_supply_uw 1e6 swing_mvpp 0} {
        expect_value $figures $name $expected 0 $case
    }
    set case ${kit}_stops
    set parameters [dict replace $base ring_i0 [expr {0.96 * $nominal}] ring_beta 0 ring_dead_below [expr {0.97 * $nominal}]]
    set figures [run_case $case [carrier_deck $kit 0 $parameters]]
    foreach {name expected} {runs 2 f_mhz 0 p_supply_uw 1e6 swing_mvpp 0} {
        expect_value $figures $name $expected 0 $case
    }
    expect_relative $figures f_nom_mhz [expr {[ring_hz $parameters $nominal] / 1e6}] 1e-5 $case

    # the form unset and garbled
    expect_refused ${kit}_no_form [carrier_deck $kit "" $base] "short_form is neither 0 nor 1"
    expect_refused ${kit}_bad_form [carrier_deck $kit 2 $base] "short_form is neither 0 nor 1: 2"
}

harness_close
