set root [file dirname [file dirname [file normalize [info script]]]]
set cell_name $::env(HARC_CELL)
source [file join $root tcl harc util.tcl]
source [file join $root tcl harc layout.tcl]
source [file join $root tcl harc lef.tcl]
::harc::load_rules

proc fail {message} {
    puts stderr $message
    exit 1
}

set mag [file join $root build mag $cell_name.mag]
if {![file readable $mag]} {
    fail "$cell_name: no layout at $mag; run the layout step first"
}
foreach folder {gds lef} {
    file mkdir [file join $root build $folder]
}
cd [file join $root build mag]
load $cell_name

# full rules, zero errors
set errors [::harc::layout::drc_count]
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {
        puts stderr "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
    }
    fail "$cell_name: Magic full DRC finds $errors errors"
}

gds write [file join $root build gds $cell_name.gds]
set lef [file join $root build lef $cell_name.lef]
lef write $lef
if {[catch {::harc::lef::finish $lef "scripts/cell_views.tcl (make lef) from cells/$cell_name.tcl"} message]} {
    fail $message
}
puts "$cell_name: magic drc 0, gds and lef written"
quit -noprompt
