set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {liberty dims forks} {
    source [file join $root tcl harc $part.tcl]
}

set usage "usage: tclsh scripts/check_forks.tcl ?-report FORKS.txt? ?-liberty FILE.lib ...? SOURCE.v ... ROUTED.v"
set report ""
set libraries {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -report {set report $value}
        -liberty {lappend libraries $value}
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {$value eq ""} {
        puts stderr $usage
        exit 2
    }
}
if {[llength $argv] < 2} {
    puts stderr $usage
    exit 2
}

# pin directions as the flow read them: the committed HARC Liberty and the kit's
if {![llength $libraries]} {
    lappend libraries [file join $root views lib typ_1p20V_25C harc_typ_1p20V_25C.lib]
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "check_forks: PDK_ROOT is not set, so the kit's Liberty cannot be found"
        exit 1
    }
    lappend libraries [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
}

if {[catch {
    set result [::harc::forks::check [lrange $argv 0 end-1] [lindex $argv end] $libraries]
} message]} {
    puts stderr "check_forks: $message"
    exit 1
}

if {$report ne ""} {
    file mkdir [file dirname $report]
    set channel [open $report.part w]
    puts -nonewline $channel [::harc::forks::report $result]
    close $channel
    file rename -force $report.part $report
}
puts [::harc::forks::summary $result]
if {$report ne ""} {puts "fork table in $report"}
exit [expr {![::harc::forks::passed $result]}]
