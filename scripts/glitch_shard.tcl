set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc glitchfull.tcl]

set force 0
set dirs {}
foreach word $argv {
    if {$word eq "-force"} {
        set force 1
    } else {
        lappend dirs $word
    }
}
if {[llength $dirs] != 1} {
    puts stderr "usage: tclsh scripts/glitch_shard.tcl ?-force? SHARD_DIR"
    exit 2
}
set dir [lindex $dirs 0]

set started [clock milliseconds]
if {[catch {
    ::harc::glitchfull::run $dir -force $force -generator "tclsh scripts/glitch_shard.tcl $dir"
} result]} {
    puts stderr "glitch_shard: $dir: $result"
    exit 1
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
if {[dict get $result status] eq "current"} {
    puts "glitch_shard: $dir is up to date"
} else {
    puts "glitch_shard: $dir: [dict get $result runs] ngspice runs, [dict get $result failed] failed,\
        [format %.1f $wall] s"
}
