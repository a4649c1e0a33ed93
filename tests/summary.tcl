# Prints every own test result and the totals; exits non-zero on a failure.
# A case named in tests/misses is a known miss: printed, counted apart,
# and not failing.
set root [file normalize [file join [file dirname [info script]] ..]]
set misses {}
set file [open [file join $root tests misses]]
foreach line [split [read $file] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend misses [lindex $line 0]
    }
}
close $file

set passed 0
set failed 0
set missed 0
foreach suite $argv {
    if {![file exists $suite]} {
        puts "fail $suite (no results: the suite did not run)"
        incr failed
        continue
    }
    set file [open $suite]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[lindex $lines end] ne "done"} {
        puts "fail $suite (the suite stopped before its end)"
        incr failed
    }
    set suite_failures 0
    set status ""
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^exit ([0-9]+)$} $line -> code] && $status eq ""} {
            set status $code
            continue
        }
        if {![regexp {^(pass|fail) (\S+)} $line -> verdict name]} {
            puts "fail $suite (unread line: $line)"
            incr failed
            continue
        }
        puts $line
        if {$verdict eq "pass"} {
            incr passed
            continue
        }
        incr suite_failures
        if {$name in $misses} {
            incr missed
        } else {
            incr failed
        }
    }

    # exit status of a suite that records one
    # Status 1 stands only for failed cases, listed misses among them.
    if {$status ne "" && !($status == 0 && $suite_failures == 0) && !($status == 1 && $suite_failures > 0)} {
        puts "fail $suite (exit status $status with $suite_failures failed cases)"
        incr failed
    }
}
if {$missed} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
