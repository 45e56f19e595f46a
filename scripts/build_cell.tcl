set root [file dirname [file dirname [file normalize [info script]]]]
set cell_name $::env(HARC_CELL)
source [file join $root tcl harc util.tcl]
source [file join $root tcl harc describe.tcl]
source [file join $root tcl harc layout.tcl]
::harc::load_rules

proc fail {message} {
    puts stderr $message
    exit 1
}

if {[catch {
    set description [::harc::describe::load [file join $root cells $cell_name.tcl]]
    set result [::harc::layout::build $description [file join $root build]]

} message]} {
    fail $message
}

foreach folder {mag gds lef} {
    file mkdir [file join $root build $folder]
}
save [file join $root build mag $cell_name.mag]
puts "$cell_name: [dict get $result sites] sites, [dict get $result width] um"
quit -noprompt
