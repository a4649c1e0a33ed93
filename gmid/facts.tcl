# Prints one kit's facts for the Python side: key, the value as written,
# and its list elements, separated by tabs and unit separators.
source [file join [file dirname [info script]] .. layout primitives common.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh gmid/facts.tcl KIT"
    exit 2
}
if {[catch {guapo::load_kit [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
foreach key [lsort [array names guapo::facts]] {
    set value $guapo::facts($key)
    puts "$key\t[string map {\n { } \t { }} $value]\t[join $value \x1f]"
}
foreach role [lsort [array names guapo::rules]] {
    puts "rule.$role\t$guapo::rules($role)\t$guapo::rules($role)"
}
