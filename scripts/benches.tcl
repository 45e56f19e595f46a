set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe benches} {
    source [file join $root tcl harc $part.tcl]
}

if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/benches.tcl CELL ..."
    exit 2
}

set command "tclsh scripts/benches.tcl CELL (make benches)"
foreach name $argv {
    if {[catch {
        set cell [::harc::describe::load [file join $root cells $name.tcl]]
        foreach path [::harc::benches::write $cell [file join $root build benches] \
                [string map [list CELL $name] $command]] {
            puts "wrote [string range $path [string length $root/] end]"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
