# DECKS
# A bench body goes behind a header with the kit's typical models at 27 C,
# with PARAMS as name and value for the deck's own parameters.
proc spice_header {title netlists {params {}}} {
    set lines [list "* $title"]
    lappend lines ".lib [file join $::env(PDK_ROOT) [guapo::fact models]] [lindex [guapo::fact corners] 0]"
    lappend lines ".param vdd=[guapo::fact vdd]"
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines ".temp 27"
    lappend lines ".options reltol=1e-4"
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    return $lines
}

# RUNNING NGSPICE
# One run of the deck TEXT in FOLDER with the kit's .spiceinit and one
# thread. The figures come back as a list of name and value in printed
# order, and the exit status and output stay in spice_status and
# spice_output.
proc run_spice {folder text} {
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    foreach line [guapo::fact spiceinit] {
        puts $init [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $line]
    }
    puts $init "set num_threads=1"
    close $init
    set deck [open [file join $folder deck.spice] w]
    puts $deck $text
    close $deck
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.spice 2>@1} output options]
    cd $here

    # exit status and output of the last run
    global spice_status spice_output
    set spice_status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set spice_status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "[lindex $code 0]"}]
    }
    set spice_output $output
    return [parse_figures $output]
}

# Name and value of every "name = value" line, in printed order.
proc parse_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$} [string trim $line] -> name value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

# Values printed under NAME, in order.
proc figure {figures name} {
    set values {}
    foreach {key value} $figures {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

# One run of FOLDER/deck.spice with one thread and no kit models, for the
# measure scripts' own cases; returns the exit status (0, the status of a
# failed run, or none when ngspice did not exit by itself) and the output,
# which also goes to FOLDER/run.log.
proc run_bare_deck {folder name} {
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    close $init

    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b deck.spice 2>@1} output options]
    set elapsed [expr {[clock milliseconds] - $start}]
    cd $here
    set log [open [file join $folder run.log] w]
    puts $log $output
    close $log
    puts "$name: $elapsed ms"

    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "none"}]
    }
    return [list $status $output]
}

# The one value printed under NAME. A name printed twice, or a value that
# is not a plain finite number, reads as no value, so an expectation on it
# fails.
proc single_value {figures name} {
    set values [figure $figures $name]
    if {[llength $values] != 1} {
        return ""
    }
    set item [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $item]} {
        return ""
    }
    return $item
}
