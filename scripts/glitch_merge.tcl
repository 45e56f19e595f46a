set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc glitchfull.tcl]

set kind [lindex $argv 0]
set options [lrange $argv 1 end]
if {$kind ni {full frontier} || [llength $options] % 2} {
    puts stderr "usage: tclsh scripts/glitch_merge.tcl full|frontier ?-root DIR?"
    exit 2
}
set base [file join $root build hardening]
if {[dict exists $options -root]} {
    set base [dict get $options -root]
}
set path [file join $base $kind merged.txt]

# a stale table must not outlive a merge that failed
file delete $path
if {[catch {::harc::glitchfull::merge $kind -root $base} merged]} {
    puts stderr "glitch_merge: $merged"
    exit 1
}
::harc::glitchfull::writeAtomic $path [::harc::glitchfull::mergedText $merged \
    [join [concat tclsh scripts/glitch_merge.tcl $argv]]]

# findings, the first few of each study
foreach study [dict get $merged studies] {
    set name "[dict get $study cell] [dict get $study corner] [dict get $study label] [dict get $study input]"
    puts "$name: critical width [dict get $study critical_width] ps, critical height step\
        [dict get $study critical_height_step] of [dict get $study steps],\
        [expr {[llength [dict get $study frontier]] / 2}] heights, [dict get $study compared] compared"
    foreach {key what} {missing "missing shard" failed_shards "failed shard" failed_runs "failed run"
            nonmonotone "non-monotone row (step, least upset, clear widths above)"
            disagree "disagreement (step, grid, frontier)"} {
        set items [dict get $study $key]
        foreach item [lrange $items 0 9] {
            puts "  $what: $item"
        }
        if {[llength $items] > 10} {
            puts "  and [expr {[llength $items] - 10}] more of $key, every one in merged.txt"
        }
    }
}
foreach name [dict get $merged lost] {
    puts "listed shard without a folder: $name"
}
puts "summary: [dict get $merged summary]"
puts "wrote [::harc::glitchfull::relative $path]"
exit [expr {![::harc::glitchfull::clean [dict get $merged summary]]}]
