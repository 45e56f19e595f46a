package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::block_gate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests block_gate-[pid]]
}
foreach part {dims dimscheck} {
    source [file join $::block_gate::root tcl harc $part.tcl]
}
file delete -force $::block_gate::work
file mkdir $::block_gate::work

# A second simulation of the block's figures at gate level, with the
# HARC Verilog models and the kit's: the ring's cycles after release and
# the AND pairs of both styles under a four-phase environment. The kit
# models have no delay, so the cycle count is not the transistor one.
proc ::block_gate::run {name sources} {
    variable root
    variable work
    set dir [file join $work $name]
    file mkdir $dir
    set files [concat [list [file join $root tests cases block_gate tb.v]] $sources [::harc::dims::models]]
    set status [::harc::dims::execute $dir compile.out [::harc::dims::program iverilog] -gspecify -s tb -o sim {*}$files]
    if {$status != 0} {error "block gate: iverilog stopped with status $status"}
    set status [::harc::dims::execute $dir run.out [::harc::dims::program vvp] -n sim]
    if {$status != 0} {error "block gate: vvp stopped with status $status"}
    return [figures [::harc::dims::readText [file join $dir run.out]]]
}

# cycles, the pairs that each style got right, and stalls
proc ::block_gate::figures {text} {
    set result [dict create cycles "" dims 0 dimxs 0 stalled 0 ended 0]
    set data {}
    foreach line [split [string trim $text] \n] {
        set words [split $line]
        switch -- [lindex $words 0] {
            cycles {dict set result cycles [lindex $words 1]}
            stalled {dict incr result stalled}
            end {dict set result ended 1}
            data - spacer {
                if {[llength $words] != 11} {error "block gate: unreadable line \"$line\""}
                lassign [lrange $words 1 end] pair ack a_t a_f b_t b_f dims_t dims_f dimxs_t dimxs_f
                set a [::harc::dims::decode dims $a_t $a_f]
                set b [::harc::dims::decode dims $b_t $b_f]
                if {[lindex $words 0] eq "data"} {
                    dict set data $pair [list [expr {$ack eq "0"}] \
                        [expr {$a ne "spacer" && $b ne "spacer" && $a ne "invalid" && $b ne "invalid"
                            && [::harc::dims::decode dims $dims_t $dims_f] eq ($a & $b)}] \
                        [expr {$a ne "spacer" && $b ne "spacer" && $a ne "invalid" && $b ne "invalid"
                            && [::harc::dims::decode dimxs $dimxs_t $dimxs_f] eq ($a & $b)}]]
                } elseif {[dict exists $data $pair]} {
                    lassign [dict get $data $pair] acked dims dimxs
                    set released [expr {$ack eq "1" && $acked}]
                    if {$released && $dims && [::harc::dims::decode dims $dims_t $dims_f] eq "spacer"} {
                        dict incr result dims
                    }
                    if {$released && $dimxs && [::harc::dims::decode dimxs $dimxs_t $dimxs_f] eq "spacer"} {
                        dict incr result dimxs
                    }
                }
            }
            default {
                if {$line ne ""} {error "block gate: unreadable line \"$line\""}
            }
        }
    }
    if {![dict get $result ended] || ![string is integer -strict [dict get $result cycles]]} {
        error "block gate: the run did not finish"
    }
    return $result
}

proc ::block_gate::sources {dir} {
    return [lmap file {and_dims.v and_dimxs.v wchb_ring.v harc_demo.v} {file join $dir block $file}]
}

# the block with one of its fault patches applied to a copy
proc ::block_gate::patched {name} {
    variable root
    variable work
    set copy [file join $work copy-$name]
    file mkdir $copy
    file copy [file join $root block] $copy
    exec patch -d $copy -p1 -s < [file join $root tests faults $name.patch]
    return [sources $copy]
}

test block-gate-1 {the ring completes at least four cycles and both styles get all four pairs at gate level} -body {
    set result [::block_gate::run block [::block_gate::sources $::block_gate::root]]
    list [expr {[dict get $result cycles] >= 4}] [dict get $result dims] [dict get $result dimxs] [dict get $result stalled]
} -result {1 4 4 0}

test block-gate-2 {two tokens after reset stop the ring at gate level too} -body {
    set result [::block_gate::run two_tokens [::block_gate::patched ring_two_tokens]]
    expr {[dict get $result cycles] < 4}
} -result 1

test block-gate-3 {exchanged DIMxS output rails lose every DIMxS pair and keep the DIMS ones} -body {
    set result [::block_gate::run swapped [::block_gate::patched dimxs_rails_swapped]]
    list [dict get $result dims] [dict get $result dimxs]
} -result {4 0}

test block-gate-4 {an unreadable or unfinished run fails} -body {
    list [catch {::block_gate::figures "cycles 5\ndata 0 1 0\nend"}] \
        [catch {::block_gate::figures "cycles 5\n"}] \
        [catch {::block_gate::figures "cycles x\nend"}] \
        [catch {::block_gate::figures "garbage\nend"}]
} -result {1 1 1 1}

test block-gate-5 {a pair that is not acknowledged is not counted} -body {
    set result [::block_gate::figures "cycles 5\ndata 3 1 1 0 1 0 1 0 0 1\nspacer 3 1 0 0 0 0 0 0 1 1\nend"]
    list [dict get $result dims] [dict get $result dimxs]
} -result {0 0}

file delete -force $::block_gate::work
cleanupTests
