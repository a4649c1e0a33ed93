# RUNNING NGSPICE
# The decks source the fragments through $ROOT, which ngspice reads from
# the environment.
set env(ROOT) $root

# The deck TEXT in its own folder; returns the exit status (0, the status
# of a failed run, or none when ngspice did not exit by itself) and the
# output.
proc spice_deck {name text} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set deck [open [file join $folder deck.spice] w]
    puts $deck $text
    close $deck
    return [run_bare_deck $folder $name]
}

proc case_text {name} {
    global cases
    set file [open [file join $cases $name.spice]]
    set text [read $file]
    close $file
    return $text
}

proc run_case {name text} {
    lassign [spice_deck $name $text] status output
    set errors [regexp -all -nocase -line {^\s*error} $output]
    record ${name}_ran [expr {$status eq "0" && $errors == 0}] "(exit status $status, error lines: $errors)"
    return [parse_figures $output]
}

# A deck with a missing or garbled input must end ngspice with an error
# that names the input, and print no figure.
proc expect_refused {name text message} {
    lassign [spice_deck $name $text] status output
    record ${name}_exit_status [expr {$status eq "1"}] "(exit status $status)"
    record ${name}_names_input [string match "*error: $message*" $output] "(no error line '$message')"
    record ${name}_prints_no_figure [expr {[parse_figures $output] eq {}}] "(printed [parse_figures $output])"
}

# READING VALUES
# A name printed twice, or a value that is not a plain finite number,
# reads as no value, so the expectation on it fails.
proc value {figures name} {
    return [single_value $figures $name]
}

# The deck cases print the same names, so their results carry the case's
# name in front when CASE is given.
proc expect_value {figures name expected tolerance {case ""}} {
    expect_near [string trimleft ${case}_$name _] $expected [value $figures $name] $tolerance
}

proc expect_relative {figures name expected fraction {case ""}} {
    expect_near [string trimleft ${case}_$name _] $expected [value $figures $name] [expr {abs($expected) * $fraction}]
}

proc expect_at_most {figures name limit case} {
    set item [value $figures $name]
    record ${case}_$name [expr {[string is double -strict $item] && $item <= $limit}] "(expected at most $limit, got '$item')"
}
