set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases lock]
set work [file join $root build tests lock]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] lock

source [file join $root tests measure.tcl]

# THE WINDOW MEASURE ALONE
set frequency 403.5e6
set period [expr {1 / $frequency}]

# 201 periods at 403.5 MHz with Q lagging by 95 degrees, over a window
# inside the run and one that ends at its last point
set figures [run_case clean [case_text clean]]
expect_value $figures inner_ok 1 0
expect_value $figures inner_cycles 201 0
expect_relative $figures inner_hz $frequency 1e-6
expect_at_most $figures inner_ppm 0.1 clean
expect_value $figures inner_quad 5 0.01
expect_relative $figures inner_injp 0.02 1e-3
expect_value $figures end_ok 1 0
expect_value $figures end_quad 5 0.01

# Q lagging by 85 degrees reads -5; a lag of 260 degrees reads 170 and one
# of 280 degrees, Q leading by 80, reads -170
set figures [run_case early [case_text early]]
expect_value $figures early_quad -5 0.01
set figures [run_case far [case_text far]]
expect_value $figures far_quad 170 0.01
set figures [run_case leading [case_text leading]]
expect_value $figures leading_quad -170 0.01
expect_at_most $figures leading_ppm 0.1 leading

# 101 ppm above and below the reference, and 99 ppm below
foreach {name expected} {high_101 101 low_101 101 low_99 99} {
    set figures [run_case ppm_$name [case_text ppm_$name]]
    expect_value $figures ppm $expected 0.05 ppm_$name
}

# a window holding two I crossings measures one period, and one holding
# one crossing reads as a dead ring
set figures [run_case edges [case_text edges]]
expect_value $figures two_ok 1 0
expect_value $figures two_cycles 1 0
expect_relative $figures two_hz $frequency 1e-6
expect_value $figures two_quad 0 0.05
expect_value $figures one_ok 0 0
expect_value $figures one_hz 0 0
expect_value $figures one_ppm 1e6 0
expect_value $figures one_quad 180 0

# a dead ring, a dead Q and a Q at twice the frequency
set figures [run_case dead [case_text dead]]
expect_value $figures dead_ok 0 0
expect_value $figures dead_ppm 1e6 0
expect_value $figures dead_quad 180 0
expect_relative $figures dead_injp 0.02 1e-3
set figures [run_case q_dead [case_text q_dead]]
expect_value $figures q_dead_ok 1 0
expect_at_most $figures q_dead_ppm 0.1 q_dead
expect_value $figures q_dead_quad 180 0
set figures [run_case q_double [case_text q_double]]
expect_value $figures q_double_quad 180 0

# a ring at the noise level, whose steps are lost when added to 1
set figures [run_case noise [case_text noise]]
expect_value $figures noise_ok 1 0
expect_value $figures noise_cycles 201 0

# the INJP swing with its peak before its trough and after it, and a
# larger spike outside both windows
set figures [run_case injp_order [case_text injp_order]]
expect_value $figures rise_first_injp 0.3 1e-6
expect_value $figures fall_first_injp 0.3 1e-6

# missing and garbled inputs
expect_refused no_from [case_text no_from] "lock_from is not set"
expect_refused bad_from [case_text bad_from] "lock_from is not a time: soon"
expect_refused no_to [case_text no_to] "lock_to is not set"
expect_refused bad_to [case_text bad_to] "lock_to is not a time after lock_from"
expect_refused no_reference [case_text no_reference] "lock_reference is not set"
expect_refused bad_reference [case_text bad_reference] "lock_reference is not a frequency: fast"
expect_refused short_run [case_text short_run] "the run ends before lock_to"
expect_refused no_injp [case_text no_injp] "lock cannot read ip, in, qp, qn and injp"
expect_refused no_qp [case_text no_qp] "lock cannot read ip, in, qp, qn and injp"

# THE LOCK DECK ON A BEHAVIOURAL RING
# The netlisted bench runs with linear stand-ins for the kit's devices and
# the ring of ring.spice in place of the VCO, so no model is needed. FORM
# and FINE are the values of short_form and step_fine, or empty to leave
# them unset, and OFFSET is the row's offset_mhz, or empty to leave it out.
proc lock_deck {kit form fine offset parameters} {
    global root cases
    set path [file join $root build benches $kit tb_lock.spice]
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set end [lsearch -exact $lines "**.ends"]
    if {$end < 0} {
        error "$path has no end of its top level"
    }
    set deck [list "* lock deck on a behavioural ring, $kit"]
    dict for {name number} $parameters {
        lappend deck ".param $name=$number"
    }
    if {$offset ne ""} {
        lappend deck ".param offset_mhz=$offset"
    }
    lappend deck ".include [file join $root tests cases secant devices_$kit.spice]"
    set settings {}
    if {$form ne ""} {
        lappend settings "set short_form = $form"
    }
    if {$fine ne ""} {
        lappend settings "set step_fine = $fine"
    }
    if {$settings ne {}} {
        lappend deck ".control" {*}$settings ".endc"
    }
    lappend deck {*}[lrange $lines 1 [expr {$end - 1}]]
    lappend deck ".include [file join $cases ring.spice]" ".end"
    return [join $deck \n]
}

# The INJP swing of 0.5 uA peak into 100 kohm parallel to 20 fF.
proc injp_mvpp {} {
    set omega [expr {2 * acos(-1) * 403.5e6}]
    set ratio [expr {$omega * 100e3 * 20e-15}]
    return [expr {2 * 0.5e-6 * 100e3 / sqrt(1 + $ratio * $ratio) * 1e3}]
}

set base [dict create ring_level 0.7 ring_i_swing 0.4 ring_q_swing 0.38 ring_dead_below 0 \
    ring_f0 403.5e6 ring_i0 0.98e-6 ring_alpha 0.7 ring_beta 0.3 ring_jump 0 ring_locks 1 ring_skew 3]

# A ring that locks; the injection starts once the search has met its
# target. The checks of a locked run are shared by several cases.
proc expect_locked {figures offset case} {
    expect_at_most $figures runs 5 $case
    expect_value $figures offset_mhz $offset 0.05 $case
    expect_at_most $figures f_err_ppm 1 $case
    expect_value $figures f_mhz 403.5 1e-3 $case
    expect_value $figures quadrature_deg 3 0.05 $case
    expect_relative $figures injp_mvpp [injp_mvpp] 0.02 $case
    set start [value $figures inject_ns]
    record ${case}_injection_after_search [expr {[string is double -strict $start] && $start > 150}] "(inject_ns '$start')"
}

# Both kits' decks differ only in their device lines, so the cases that
# exercise the control block run on one kit each.
foreach kit {sky130 sg13g2} {
    set case ${kit}_locks_form1_above
    set figures [run_case $case [lock_deck $kit 1 0 1.0 $base]]
    expect_locked $figures 1.0 $case
    expect_value $figures step_ps 12 0 $case

    # a ring dead at every bias
    set case ${kit}_dead
    set figures [run_case $case [lock_deck $kit 1 0 1.0 [dict replace $base ring_dead_below 1]]]
    foreach {name expected} {runs 1 f_err_ppm 1e6 quadrature_deg 180 injp_mvpp 0 inject_ns 0 offset_mhz -403.5} {
        expect_value $figures $name $expected 0 $case
    }

    # the form, the step and the offset missing or garbled
    expect_refused ${kit}_no_form [lock_deck $kit "" 0 1.0 $base] "short_form is neither 0 nor 1"
    expect_refused ${kit}_bad_form [lock_deck $kit 2 0 1.0 $base] "short_form is neither 0 nor 1: 2"
    expect_refused ${kit}_bad_fine [lock_deck $kit 1 half 1.0 $base] "step_fine is neither 0 nor 1: half"
    # ngspice itself stops this deck, so its message has no "error:" of ours
    lassign [spice_deck ${kit}_no_offset [lock_deck $kit 1 0 "" $base]] status output
    record ${kit}_no_offset_exit_status [expr {$status eq "1"}] "(exit status $status)"
    record ${kit}_no_offset_names_input [string match "*Undefined parameter ?offset_mhz?*" $output] "(no line naming offset_mhz)"
    record ${kit}_no_offset_prints_no_figure [expr {[parse_figures $output] eq {}}] "(printed [parse_figures $output])"
}

# the full form below the carrier
set case sky130_locks_form0_below
set figures [run_case $case [lock_deck sky130 0 0 -1.0 $base]]
expect_locked $figures -1.0 $case

# a ring that does not lock reads its own offset as the error
set case sky130_free
set figures [run_case $case [lock_deck sky130 1 0 1.0 [dict replace $base ring_locks 0]]]
set reached [value $figures offset_mhz]
if {[string is double -strict $reached]} {
    expect_relative $figures f_err_ppm [expr {abs($reached) / 403.5 * 1e6}] 2e-3 $case
    expect_value $figures f_mhz [expr {403.5 + $reached}] 2e-3 $case
} else {
    record ${case}_offset_mhz 0 "(got '$reached')"
}
expect_value $figures quadrature_deg 0 0.05 $case

# a law that jumps by 102 kHz across the target is never met; the search
# ends after 5 runs and no injection runs
set case sg13g2_missed
set parameters [dict replace $base ring_f0 402.5e6 ring_i0 0.97e-6 ring_alpha 0.05 ring_beta 0 ring_jump 51e3]
set figures [run_case $case [lock_deck sg13g2 1 0 -1.0 $parameters]]
foreach {name expected} {runs 5 f_err_ppm 1e6 quadrature_deg 180 injp_mvpp 0 inject_ns 0} {
    expect_value $figures $name $expected 0 $case
}
set reached [value $figures offset_mhz]
record ${case}_offset_outside [expr {[string is double -strict $reached] && abs($reached + 1.0) > 0.05}] "(got '$reached')"

# the halved step
set case sg13g2_fine
set figures [run_case $case [lock_deck sg13g2 1 1 1.0 $base]]
expect_locked $figures 1.0 $case
expect_value $figures step_ps 6 0 $case

# An unset step_fine reads as 0, here on a dead ring. ngspice still prints that the variable
# does not exist, and that line must be the only error.
set case sg13g2_fine_unset
lassign [spice_deck $case [lock_deck sg13g2 1 "" 1.0 [dict replace $base ring_dead_below 1]]] status output
set errors [regexp -all -nocase -line {^\s*error} $output]
set named [regexp -all -line {^Error: step_fine: no such variable\.$} $output]
record ${case}_ran [expr {$status eq "0" && $errors == 1 && $named == 1}] "(exit status $status, error lines: $errors)"
expect_value [parse_figures $output] step_ps 12 0 $case

harness_close
