set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout primitives common.tcl]
source [file join $root layout pair_bench.tcl]
source [file join $root tests harness.tcl]
source [file join $root tests spice.tcl]

set kit [lindex $argv 0]
guapo::load_kit $kit
set work [file join $root build tests ${kit}_bench]
file delete -force $work
file mkdir $work
harness_open [file join $work results.txt] $kit/bench
set layouts [file join $root build layout $kit]

proc run_bench {label pairs netlists} {
    global work
    set folder [file join $work $label]
    file mkdir $folder
    pair_bench_write [file join $folder bench.spice] $pairs
    set file [open [file join $folder bench.spice]]
    set body [lrange [split [read $file] \n] 1 end]
    close $file
    return [run_spice $folder [join [concat [spice_header $label $netlists] $body] \n]]
}

# PLANTED VARIANTS
proc variant {source name edit} {
    global work
    set file [open $source]
    set text [read $file]
    close $file
    set original [file rootname [file tail $source]]
    set text [string map [list "$original " "$name " "$original\n" "$name\n"] $text]
    set text [{*}$edit $text]
    set path [file join $work $name.spice]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc add_line {line text} {
    return [string map [list .ends "$line\n.ends"] $text]
}

# CASES
foreach {type common} {nmos S pmos D} {
    set base pair_${type}_w1p00_f2
    set source [file join $layouts $base.spice]
    if {![file exists $source]} {
        record ${base}_netlist 0 "(no $source: run make layout first)"
        continue
    }

    # a symmetric schematic pair reads zero
    set figures [run_bench ${base}_plain [list $base $type $common] [list $source]]
    set cgg [lindex [figure $figures cgg_a_ff_$base] 0]
    set current [lindex [figure $figures id_ua_$base] 0]
    expect_near ${base}_plain_cgg [expr 0] [lindex [figure $figures cgg_mismatch_pct] 0] 0.01
    expect_near ${base}_plain_id [expr 0] [lindex [figure $figures id_mismatch_pct] 0] 0.01
    if {![string is double -strict $cgg] || ![string is double -strict $current]} {
        record ${base}_figures_read 0 "(no gate capacitance or current printed)"
        continue
    }

    # 2 % of Cgg planted on GA, then on GB; 1 % of the drain current
    # added beside A, then beside B
    set extra [expr {0.02 * $cgg}]
    set plant "Cplant GA 0 ${extra}f"
    set own [expr {$common eq "S" ? "DA" : "SA"}]
    set shared [expr {$common eq "S" ? "S" : "D"}]
    set feed "Iplant $own $shared [expr {0.01 * $current}]u"
    set variants [list \
        [variant $source ${base}_cap_a [list add_line $plant]] \
        [variant $source ${base}_cap_b [list add_line [string map {GA GB} $plant]]] \
        [variant $source ${base}_feed_a [list add_line $feed]] \
        [variant $source ${base}_feed_b [list add_line [string map {A B} $feed]]]]
    set pairs {}
    foreach suffix {cap_a cap_b feed_a feed_b} {
        lappend pairs ${base}_$suffix $type $common
    }
    set figures [run_bench ${base}_planted $pairs $variants]
    set cgg_mismatch [figure $figures cgg_mismatch_pct]
    set id_mismatch [figure $figures id_mismatch_pct]
    set expected_cgg [expr {200 * $extra / (2 * $cgg + $extra)}]
    expect_near ${base}_cap_on_a $expected_cgg [lindex $cgg_mismatch 0] 0.05
    expect_near ${base}_cap_on_b [expr {-$expected_cgg}] [lindex $cgg_mismatch 1] 0.05
    expect_near ${base}_cap_leaves_current 0 [lindex $id_mismatch 0] 0.01
    set expected_id [expr {200 * 0.01 / 2.01}]
    expect_near ${base}_current_on_a $expected_id [lindex $id_mismatch 2] 0.01
    expect_near ${base}_current_on_b [expr {-$expected_id}] [lindex $id_mismatch 3] 0.01

    # second simulation of Cgg: a 10 mV ramp in 10 ns on GA in a transient,
    # C = I / (dV/dt), against the AC figure
    set rail [expr {$type eq "nmos" ? 0 : "vdd"}]
    set still [expr {$common eq "S" ? "middle middle $rail" : "middle $rail $rail"}]
    set lines [spice_header ${base}_ramp [list $source]]
    lappend lines "Vdd vdd 0 {vdd}" "Vmiddle middle 0 {vdd/2}" "Vgate gate 0 {vdd/2}"
    lappend lines "Vramp ga gate pwl(0 0 1n 0 11n 10m)"
    lappend lines "X1 ga gate $still $rail $base"
    lappend lines ".control" "tran 10p 11n" \
        "meas tran current avg i(Vramp) from=3n to=11n" \
        "let ramp_ff = -current / (10m / 10n) * 1e15" \
        "echo \"ramp_cgg_ff = \$&ramp_ff\"" ".endc" ".end"
    set ramp [lindex [figure [run_spice [file join $work ${base}_ramp] [join $lines \n]] ramp_cgg_ff] 0]
    expect_near ${base}_cgg_against_ramp $cgg $ramp [expr {0.01 * $cgg}]
}

# GARBLED AND MISSING INPUT
expect_error bench_unknown_type {*type must be nmos or pmos, got 'cmos'*} {pair_bench_write [file join $work garbled.spice] {cell cmos S}}
expect_error bench_unknown_common {*common net must be S or D, got 'G'*} {pair_bench_write [file join $work garbled.spice] {cell nmos G}}
expect_error bench_short_list {*name, type and common net*} {pair_bench_write [file join $work garbled.spice] {cell nmos}}
expect_error bench_empty_list {*name, type and common net*} {pair_bench_write [file join $work garbled.spice] {}}
set figures [run_bench missing_netlist {pair_absent nmos S} {}]
expect_equal missing_netlist_prints_no_figure {} [figure $figures cgg_mismatch_pct]
expect_equal missing_netlist_run_fails 1 $spice_status
record missing_netlist_names_the_cell [string match -nocase "*unknown subckt*pair_absent*" $spice_output] \
    "(ngspice did not report pair_absent as unknown)"

harness_close
