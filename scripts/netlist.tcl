set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc util.tcl]
source [file join $root tcl harc describe.tcl]
source [file join $root tcl harc netlist.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/netlist.tcl CELL ..."
    exit 2
}
foreach name $argv {
    if {[catch {
        set cell [::harc::describe::load [file join $root cells $name.tcl]]
        ::harc::netlist::write $cell [file join $root build netlist]
    } message]} {
        puts stderr $message
        exit 1
    }
}
