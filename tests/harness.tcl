# RESULTS
proc harness_open {path prefix} {
    global harness_report harness_prefix
    file mkdir [file dirname $path]
    set harness_report [open $path w]
    set harness_prefix $prefix
}

proc harness_close {} {
    global harness_report
    puts $harness_report "done"
    close $harness_report
}

proc record {name passed {detail ""}} {
    global harness_report harness_prefix
    if {$passed} {
        puts $harness_report "pass $harness_prefix/$name"
    } else {
        puts $harness_report "fail $harness_prefix/$name $detail"
    }
    flush $harness_report
}

# EXPECTATIONS
proc expect_error {name pattern script} {
    set failed [catch {uplevel 1 $script} message]
    if {!$failed} {
        record $name 0 "(no error)"
    } elseif {![string match -nocase $pattern $message]} {
        record $name 0 "(wrong error: $message)"
    } else {
        record $name 1
    }
}

proc expect_success {name script} {
    if {[catch {uplevel 1 $script} message]} {
        record $name 0 "($message)"
    } else {
        record $name 1
    }
}

proc expect_equal {name expected actual} {
    record $name [expr {$expected eq $actual}] "(expected $expected, got $actual)"
}

proc expect_near {name expected actual tolerance} {
    if {![string is double -strict $actual]} {
        record $name 0 "(no number: '$actual')"
        return
    }
    record $name [expr {abs($actual - $expected) <= $tolerance}] "(expected $expected within $tolerance, got $actual)"
}
