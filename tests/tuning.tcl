set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests spice.tcl]

set cases [file join $root tests cases tuning]
set work [file join $root build tests tuning]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] tuning

source [file join $root tests measure.tcl]

# THE STEP LOGIC ALONE
# The cases step over the sky130 bias range.
set low 0.7764e-6
set nominal 0.9404e-6
set high 1.204e-6
proc law {bias exponent} {
    return [expr {403.5e6 * pow($bias / 1e-6, $exponent)}]
}

# IBIAS_nom first, then 8 geometric steps from IBIAS_min to IBIAS_max; f
# rising as IBIAS^0.8 reads f_low at IBIAS_min, the least, and no bad step
set figures [run_case rising [case_text rising]]
expect_value $figures up_steps 9 0
expect_relative $figures up_bias0 $nominal 1e-5
for {set k 1} {$k <= 8} {incr k} {
    set bias [expr {$low * pow($high / $low, ($k - 1) / 7.0)}]
    expect_relative $figures up_bias$k $bias 1e-5
    expect_relative $figures up_ibias$k $bias 1e-5
    expect_relative $figures up_f$k [law $bias 0.8] 1e-5
    expect_relative $figures up_vpp$k [expr {0.3 + 0.01 * $k}] 1e-5
}
expect_relative $figures up_f0 [law $nominal 0.8] 1e-5
expect_relative $figures up_f_low [expr {[law $low 0.8] / 1e6}] 1e-5
expect_relative $figures up_f_high [expr {[law $high 0.8] / 1e6}] 1e-5
expect_relative $figures up_f_nom [expr {[law $nominal 0.8] / 1e6}] 1e-5
expect_value $figures up_bad 0 0

# f falling as IBIAS^-0.5: f_low still reads IBIAS_min, now the greatest,
# and the 7 steps above it count
expect_relative $figures down_f_low [expr {[law $low -0.5] / 1e6}] 1e-5
expect_relative $figures down_f_high [expr {[law $high -0.5] / 1e6}] 1e-5
expect_relative $figures down_f_nom [expr {[law $nominal -0.5] / 1e6}] 1e-5
expect_value $figures down_bad 7 0

# a ladder rising by 1 Hz a step has no bad step, also under an IBIAS_nom
# far above it; a step equal to the one below counts, and so does one 1 Hz
# below it
set figures [run_case edge [case_text edge]]
expect_value $figures above_bad 0 0
expect_value $figures equal_bad 1 0
expect_value $figures below_bad 1 0

# one dead step: in the middle (its swing reads 0 and the step above it
# does not count again), at IBIAS_min, at IBIAS_max, at IBIAS_nom, and at
# every step
set figures [run_case dead [case_text dead]]
set f_low [expr {[law $low 0.8] / 1e6}]
set f_high [expr {[law $high 0.8] / 1e6}]
set f_nom [expr {[law $nominal 0.8] / 1e6}]
set f5 [law [expr {$low * pow($high / $low, 4 / 7.0)}] 0.8]
foreach case {case0 case1 case2 case3 case4} bad {1 1 1 1 9} low_mhz [list $f_low 1e6 $f_low $f_low 1e6] \
        high_mhz [list $f_high $f_high 0 $f_high 0] nom_mhz [list $f_nom $f_nom $f_nom 0 0] vpp {0 0.3 0.3 0.3 0} \
        step5 [list $f5 $f5 $f5 $f5 0] {
    expect_value $figures ${case}_bad $bad 0
    expect_relative $figures ${case}_f_low $low_mhz 1e-5
    expect_relative $figures ${case}_f_high $high_mhz 1e-5
    expect_relative $figures ${case}_f_nom $nom_mhz 1e-5
    expect_relative $figures ${case}_vpp4 $vpp 1e-5
    expect_relative $figures ${case}_f5 $step5 1e-5
}

# two steps, the fewest, with IBIAS_nom at IBIAS_max
set figures [run_case two [case_text two]]
expect_value $figures steps 3 0
expect_relative $figures bias0 $high 1e-5
expect_relative $figures bias1 $low 1e-5
expect_relative $figures bias2 $high 1e-5
expect_value $figures bad 0 0

# missing and garbled inputs
expect_refused no_range [case_text no_range] "tuning_low, tuning_nominal and tuning_high are not a rising range"
expect_refused flat_range [case_text flat_range] "tuning_low, tuning_nominal and tuning_high are not a rising range"
expect_refused falling_range [case_text falling_range] "tuning_low, tuning_nominal and tuning_high are not a rising range"
expect_refused nominal_outside [case_text nominal_outside] "tuning_low, tuning_nominal and tuning_high are not a rising range"
expect_refused bad_count [case_text bad_count] "tuning_count is not a count of at least 2: eight"
expect_refused one_step [case_text one_step] "tuning_count is not a count of at least 2: 1"
expect_refused half_step [case_text half_step] "tuning_count is not a count of at least 2: 7.5"
expect_refused no_frequency [case_text no_frequency] "tuning_hz and tuning_vpp hold no figure of the last step"

# THE TUNING DECK ON A BEHAVIOURAL RING
# The netlisted bench runs with linear stand-ins for the kit's devices and
# the ring of ring.spice in place of the VCO, so no model is needed. The
# ring's frequency follows the current at its IBIAS pin during the run, so
# each step's reading shows that the alter in the paused transient reached
# the pin. FORM and FINE are the values of short_form and step_fine, or
# empty to leave them unset. PATCH is a patch applied to the netlisted
# deck's lines.
# LINES with the hunks of the unified diff in PATCH applied. Each hunk's
# old lines must occur exactly once, so a patch that has gone stale stops
# the suite instead of running the deck unchanged.
proc apply_patch {lines patch} {
    set file [open $patch]
    set hunks [regexp -all -inline -- {@@[^\n]*@@\n(?:[ +-][^\n]*\n?)+} [read $file]]
    close $file
    if {$hunks eq {}} {
        error "$patch holds no hunk"
    }
    foreach hunk $hunks {
        set old {}
        set new {}
        foreach line [lrange [split [string trimright $hunk \n] \n] 1 end] {
            set text [string range $line 1 end]
            switch -- [string index $line 0] {
                " " {lappend old $text; lappend new $text}
                "-" {lappend old $text}
                "+" {lappend new $text}
            }
        }
        set found {}
        for {set i 0} {$i + [llength $old] <= [llength $lines]} {incr i} {
            if {[lrange $lines $i [expr {$i + [llength $old] - 1}]] eq $old} {
                lappend found $i
            }
        }
        if {[llength $found] != 1} {
            error "a hunk of $patch matches [llength $found] places"
        }
        set i [lindex $found 0]
        set lines [lreplace $lines $i [expr {$i + [llength $old] - 1}] {*}$new]
    }
    return $lines
}

proc tuning_deck {kit form parameters {fine ""} {patch ""}} {
    global root cases
    set path [file join $root build benches $kit tb_tuning.spice]
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    if {$patch ne ""} {
        set lines [apply_patch $lines [file join $cases $patch]]
    }
    set end [lsearch -exact $lines "**.ends"]
    if {$end < 0} {
        error "$path has no end of its top level"
    }
    set deck [list "* tuning deck on a behavioural ring, $kit"]
    dict for {parameter number} $parameters {
        lappend deck ".param $parameter=$number"
    }
    lappend deck ".include [file join $cases devices_$kit.spice]" ".control"
    if {$form ne ""} {
        lappend deck "set short_form = $form"
    }
    if {$fine ne ""} {
        lappend deck "set step_fine = $fine"
    }
    lappend deck ".endc" {*}[lrange $lines 1 [expr {$end - 1}]]
    lappend deck ".include [file join $cases ring.spice]" ".end"
    return [join $deck \n]
}

proc ring_hz {parameters bias} {
    dict with parameters {
        if {$bias >= $ring_dead_from && $bias <= $ring_dead_to} {
            return 0
        }
        return [expr {$ring_f0 * pow($bias / $ring_i0, $ring_alpha)}]
    }
}

# Every step's frequency, swing and bias, and the four figures, against
# the ring's law at the kit's steps.
proc expect_steps {figures case kit parameters} {
    global root
    set sizes [interp create]
    $sizes eval [list source [file join $root design $kit sizes.tcl]]
    foreach name {ibias_min ibias_nom ibias_max} {
        set $name [$sizes eval [list set ::$name]]
    }
    interp delete $sizes
    set swing [expr {1000 * [dict get $parameters ring_i_swing]}]
    set bad 0
    set previous 0
    for {set k 1} {$k <= 8} {incr k} {
        set bias [expr {$ibias_min * pow($ibias_max / $ibias_min, ($k - 1) / 7.0)}]
        set hz [ring_hz $parameters $bias]
        expect_relative $figures ibias${k}_ua [expr {$bias * 1e6}] 1e-5 $case
        expect_value $figures f${k}_mhz [expr {$hz / 1e6}] [expr {$hz / 1e6 * 1e-4}] $case
        expect_value $figures vpp${k}_mv [expr {$hz > 0 ? $swing : 0}] [expr {$swing * 1e-3}] $case
        if {$hz == 0 || ($k > 1 && $hz <= $previous)} {
            incr bad
        }
        set previous $hz
    }
    set nominal_hz [ring_hz $parameters $ibias_nom]
    if {$nominal_hz == 0} {
        incr bad
    }
    set low_hz [ring_hz $parameters $ibias_min]
    set f_low [expr {$low_hz > 0 ? $low_hz / 1e6 : 1e6}]
    set f_high [expr {[ring_hz $parameters $ibias_max] / 1e6}]
    set f_nom [expr {$nominal_hz / 1e6}]
    expect_value $figures f_low_mhz $f_low [expr {$f_low * 1e-4}] $case
    expect_value $figures f_high_mhz $f_high [expr {$f_high * 1e-4}] $case
    expect_value $figures f_nom_mhz $f_nom [expr {$f_nom * 1e-4}] $case
    expect_value $figures vpp_nom_mv [expr {$nominal_hz > 0 ? $swing : 0}] [expr {$swing * 1e-3}] $case
    expect_value $figures bad_steps $bad 0 $case
}

set base [dict create ring_ratio_n 16 ring_level 0.7 ring_i_swing 0.4 ring_f0 403.5e6 ring_i0 1e-6 \
    ring_alpha 0.8 ring_dead_from 0 ring_dead_to 0]

# a rising ring on both kits in the short form, on sky130 in the full form
# and with the fine step
foreach {kit form fine step} {sky130 1 "" 12 sg13g2 1 "" 12 sky130 0 "" 12 sky130 1 1 6} {
    set case ${kit}_form${form}_step$step
    set figures [run_case $case [tuning_deck $kit $form $base $fine]]
    expect_steps $figures $case $kit $base
    expect_value $figures step_ps $step 0 $case
    set end [value $figures end_ns]
    record ${case}_end_ns [string is double -strict $end] "(got '$end')"
    puts "$case: simulated to $end ns"
}

# one dead step, the fourth of the sg13g2 ladder; the ring starts again at
# the fifth, which counts as above it
set sizes [interp create]
$sizes eval [list source [file join $root design sg13g2 sizes.tcl]]
set step4 [$sizes eval {expr {$::ibias_min * pow($::ibias_max / $::ibias_min, 3 / 7.0)}}]
interp delete $sizes
set parameters [dict replace $base ring_dead_from [expr {0.99 * $step4}] ring_dead_to [expr {1.01 * $step4}]]
set figures [run_case sg13g2_dead_step [tuning_deck sg13g2 1 $parameters]]
expect_steps $figures sg13g2_dead_step sg13g2 $parameters
expect_value $figures f4_mhz 0 0 sg13g2_dead_step

# a ring dead at every step prints f_low above its row and f_high and
# f_nom below theirs
set parameters [dict replace $base ring_dead_from 0 ring_dead_to 1]
set figures [run_case sky130_dead [tuning_deck sky130 1 $parameters]]
foreach {name expected} {f_low_mhz 1e6 f_high_mhz 0 f_nom_mhz 0 bad_steps 9} {
    expect_value $figures $name $expected 0 sky130_dead
}

# a falling ring reads f_low at IBIAS_min, now above f_high, and 7 bad steps
set parameters [dict replace $base ring_alpha -0.5]
set figures [run_case sg13g2_falling [tuning_deck sg13g2 1 $parameters]]
expect_steps $figures sg13g2_falling sg13g2 $parameters

# without the alter every step runs on at IBIAS_nom and reads its frequency
# The steps then differ only by rounding, a few parts in 1e10, so the count
# of steps not above the one below is left open.
set figures [run_case sky130_no_alter [tuning_deck sky130 1 $base "" no_alter.patch]]
set hz [ring_hz $base 0.9404e-6]
for {set k 1} {$k <= 8} {incr k} {
    expect_relative $figures f${k}_mhz [expr {$hz / 1e6}] 1e-4 sky130_no_alter
}

# the form unset and garbled, the step garbled
expect_refused sky130_no_form [tuning_deck sky130 "" $base] "short_form is neither 0 nor 1"
expect_refused sg13g2_bad_form [tuning_deck sg13g2 2 $base] "short_form is neither 0 nor 1: 2"
expect_refused sky130_bad_fine [tuning_deck sky130 1 $base half] "step_fine is neither 0 nor 1: half"

harness_close
