set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc glitchfull.tcl]

set usage "usage: tclsh scripts/glitch_shards.tcl full|frontier ?-corner NAME ...? ?-steps N? ?-heights {STEP ...}?\
    ?-rows N? ?-widths {from N to N step N}? ?-out DIR? ?CELL ...?"
set kind [lindex $argv 0]
set names {}
set corners {}
set options {}
for {set at 1} {$at < [llength $argv]} {incr at} {
    set word [lindex $argv $at]
    switch -- $word {
        -corner {
            lappend corners [lindex $argv [incr at]]
        }
        -steps - -heights - -rows - -widths - -out {
            if {$at + 1 >= [llength $argv]} {
                puts stderr $usage
                exit 2
            }
            lappend options $word [lindex $argv [incr at]]
        }
        default {
            if {[string index $word 0] eq "-"} {
                puts stderr $usage
                exit 2
            }
            lappend names $word
        }
    }
}
if {$kind ni {full frontier}} {
    puts stderr $usage
    exit 2
}

if {[catch {
    # every cell of the library unless named
    if {![llength $names]} {
        set config [::harc::budget::readConfig [file join $root signoff harc.toml]]
        if {![dict exists $config tables library cells]} {
            error "glitch_shards: signoff/harc.toml has no \[library\] cells"
        }
        set names [dict get $config tables library cells]
    }
    set generator [join [concat tclsh scripts/glitch_shards.tcl $argv]]
    set planned [::harc::glitchfull::plan $kind $names $corners -generator $generator {*}$options]
    set out [::harc::glitchfull::relative [dict get $planned out]]
    puts "glitch_shards: [dict get $planned shards] $kind shards of [join $names {, }],\
        [dict get $planned written] written or changed, [dict get $planned runs]\
        [expr {$kind eq "full" ? "runs" : "height searches"}]"
    puts "wrote $out/shards.txt and $out/shards.mk"
} message]} {
    puts stderr $::errorInfo
    exit 1
}
