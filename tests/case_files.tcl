# RUNNING NGSPICE
# The case decks source the measure scripts through $ROOT, which ngspice reads
# from the environment.
set env(ROOT) $root

# One case deck in its own folder; returns the exit status (0, the
# status of a failed run, or none when ngspice did not exit by itself) and
# the output.
proc spice_case {name} {
    global cases work
    set folder [file join $work $name]
    file mkdir $folder
    file copy -force [file join $cases $name.spice] [file join $folder deck.spice]
    return [run_bare_deck $folder $name]
}

proc run_case {name} {
    lassign [spice_case $name] status output
    set errors [regexp -all -nocase -line {^\s*error} $output]
    record ${name}_runs [expr {$status eq "0" && $errors == 0}] "(exit status $status, error lines: $errors)"
    return [parse_figures $output]
}

# A case with a missing input must end ngspice with an error that names
# the input, and print no figure.
proc expect_refused {name message} {
    lassign [spice_case $name] status output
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

proc expect_value {figures name expected tolerance} {
    expect_near $name $expected [value $figures $name] $tolerance
}

proc expect_relative {figures name expected fraction} {
    expect_near $name $expected [value $figures $name] [expr {abs($expected) * $fraction}]
}
