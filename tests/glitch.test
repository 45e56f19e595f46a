package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::glitch_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1}
    variable typ typ_1p20V_25C

    # other sessions may run this file at the same time
    variable work [file join $root build tests glitch-[pid]]

    # studies run so far, by corner and options
    variable studies [dict create]
}
foreach part {pool glitch glitchcross} {
    source [file join $::glitch_test::root tcl harc $part.tcl]
}
file delete -force $::glitch_test::work
file mkdir $::glitch_test::work

proc ::glitch_test::cell {name} {
    variable root
    return [::harc::describe::load [file join $root cells $name.tcl]]
}

proc ::glitch_test::netlist {name} {
    variable root
    return [file join $root build extracted $name.spice]
}

proc ::glitch_test::environment {body} {
    set saved [expr {[info exists ::env(PDK)] ? [list 1 $::env(PDK)] : {0 {}}}]
    set ::env(PDK) ihp-sg13g2
    catch {uplevel 1 $body} result options
    if {[lindex $saved 0]} {
        set ::env(PDK) [lindex $saved 1]
    } else {
        unset -nocomplain ::env(PDK)
    }
    return -options $options $result
}

proc ::glitch_test::folder {name} {
    variable work
    return [file join $work $name]
}

# state label, direction and input of every glitch of a cell
proc ::glitch_test::summary {name} {
    lsort [lmap plan [::harc::glitch::plan [cell $name]] {
        list [dict get $plan label] [dict get $plan direction] [dict get $plan input]
    }]
}

# a session on one deck of a cell, with the plan given
proc ::glitch_test::session {name corner plan folder body} {
    set cell [cell $name]
    set dir [folder $folder]
    file mkdir $dir
    set deck [file join $dir glitch.cir]
    set channel [open $deck w]
    puts -nonewline $channel [::harc::glitch::deck $cell $corner $plan [file normalize [netlist $name]]]
    close $channel
    uplevel 1 [list set context [::harc::glitch::context $cell $corner $plan]]
    environment {
        uplevel 1 [list set session [::harc::spice::start $deck -dir $dir]]
        try {
            uplevel 1 $body
        } finally {
            uplevel 1 {catch {::harc::spice::stop $session}}
        }
    }
}

# a study of C2_X1 state 100 at a corner, run once for each set of options
proc ::glitch_test::study {corner args} {
    variable root
    variable studies
    set key [list $corner {*}$args]
    if {![dict exists $studies $key]} {
        set dir [folder study-[join $key -]]
        dict set studies $key [environment {
            ::harc::glitch::study [file join $root cells C2_X1.tcl] [netlist C2_X1] $corner 2 -dir $dir {*}$args
        }]
    }
    return [dict get $studies $key]
}

# probe of bisect that upsets from threshold on and logs every index
proc ::glitch_test::fake {threshold index} {
    lappend ::glitch_test::probed $index
    return [expr {$index >= $threshold}]
}

# heights

test glitch-height-1 {the top step is exactly VDD at 1.08 V} -body {
    list [::harc::glitch::height 10 10 1.08] [expr {[::harc::glitch::height 10 10 1.08] == 1.08}] \
        [::harc::glitch::height 1 10 1.08] [::harc::glitch::height 240 240 1.08]
} -result {1.08 1 0.10800000000000001 1.08}

test glitch-height-2 {heights rise in even steps and never pass VDD} -body {
    set heights [lmap step {1 2 3 4 5 6 7 8 9 10} {::harc::glitch::height $step 10 1.32}]
    list [expr {[lsort -real -increasing $heights] eq $heights}] [tcl::mathfunc::max {*}$heights] \
        [format %.4f [expr {[lindex $heights 4] * 2}]]
} -result {1 1.32 1.3200}

test glitch-height-3 {a step above the top is refused} -body {
    ::harc::glitch::height 11 10 1.08
} -returnCodes error -result {glitch: height step 11 of 10 is above VDD}

test glitch-height-4 {a step of zero, a negative, fractional or garbled step is refused} -body {
    lmap call {{0 10} {-1 10} {1.5 10} {x 10} {1 0} {1 {}}} {
        catch {::harc::glitch::height {*}$call 1.08}
    }
} -result {1 1 1 1 1 1}

# sources

test glitch-points-1 {a 1 ps glitch is a triangle with 1 ps edges} -body {
    ::harc::glitch::points 0 1.2 1e-12 0.5e-9 1.2
} -result {0 0 5e-10 0 5.01e-10 1.2 5.02e-10 0}

test glitch-points-2 {a 2 ps glitch is a triangle with 2 ps edges} -body {
    ::harc::glitch::points 0 1.2 2e-12 0.5e-9 1.2
} -result {0 0 5e-10 0 5.02e-10 1.2 5.04e-10 0}

test glitch-points-3 {a 3 ps glitch has a 1 ps plateau} -body {
    ::harc::glitch::points 0 1.2 3e-12 0.5e-9 1.2
} -result {0 0 5e-10 0 5.02e-10 1.2 5.03e-10 1.2 5.05e-10 0}

test glitch-points-4 {a down glitch starts and ends at its base} -body {
    ::harc::glitch::points 1.08 1.08 3e-12 0.5e-9 1.08
} -result {0 1.08 5e-10 1.08 5.02e-10 0 5.03e-10 0 5.05e-10 1.08}

test glitch-points-5 {a height just above VDD is refused} -body {
    ::harc::glitch::points 0 1.0800001 10e-12 0.5e-9 1.08
} -returnCodes error -result {glitch: height 1.0800001 V is above VDD 1.08 V}

test glitch-points-6 {a height of exactly VDD at 1.08 V is written} -body {
    lindex [::harc::glitch::points 0 [::harc::glitch::height 10 10 1.08] 10e-12 0.5e-9 1.08] 5
} -result 1.08

test glitch-points-7 {corner times increase strictly over every width of the full grid} -body {
    set bad {}
    foreach start {0.5e-9 1e-9} {
        for {set width 1} {$width <= 200} {incr width} {
            set previous -1
            foreach {time value} [::harc::glitch::points 0 1.2 [expr {$width * 1e-12}] $start 1.2] {
                if {$time <= $previous} {
                    lappend bad $width
                }
                set previous $time
            }
        }
    }
    set bad
} -result {}

test glitch-points-8 {a width or a height of zero is refused} -body {
    list [catch {::harc::glitch::points 0 1.2 0 0.5e-9 1.2}] [catch {::harc::glitch::points 0 0 1e-12 0.5e-9 1.2}]
} -result {1 1}

test glitch-points-9 {a start that makes the times fall is refused} -body {
    ::harc::glitch::points 0 1.2 1e-12 0 1.2
} -returnCodes error -result {glitch: corner times 0 0 1e-12 2e-12 do not increase}

# A longer edge variable still gives a triangle, because the edge is
# capped at the width, so the plateau guard is reached only by a patch.
test glitch-points-10 {an edge longer than the width still makes a triangle} -setup {
    set saved $::harc::glitch::edge
    set ::harc::glitch::edge 3e-12
} -body {
    ::harc::glitch::points 0 1.2 1e-12 0.5e-9 1.2
} -cleanup {
    set ::harc::glitch::edge $saved
} -result {0 0 5e-10 0 5.01e-10 1.2 5.02e-10 0}

test glitch-points-11 {with every edge fixed at 2 ps a 1 ps glitch is refused} -setup {
    set copy [file join $::glitch_test::work fixed-edge]
    file mkdir [file join $copy tcl]
    file copy [file join $::glitch_test::root tcl harc] [file join $copy tcl harc]
    exec patch -p1 -s -d $copy -i [file join $::glitch_test::root tests faults glitch_fixed_edge.patch]
    set child [interp create]
} -body {
    $child eval [list source [file join $copy tcl harc glitch.tcl]]
    list [catch {$child eval {::harc::glitch::points 0 1.2 1e-12 0.5e-9 1.2}} message] $message \
        [$child eval {::harc::glitch::points 0 1.2 3e-12 0.5e-9 1.2}]
} -cleanup {
    interp delete $child
} -result {1 {glitch: width 1e-12 s leaves a plateau of -1e-12 s} {0 0 5e-10 0 5.02e-10 1.2 5.03e-10 1.2 5.05e-10 0}}

# states

test glitch-plan-1 {C2_X1 has the four glitches of the paper} -body {
    ::glitch_test::summary C2_X1
} -result {{010 up A} {011 down B} {100 up B} {101 down A}}

test glitch-plan-2 {C2N_X1 is keyed by its stored value, the complement of QN} -body {
    lmap plan [::harc::glitch::plan [::glitch_test::cell C2N_X1]] {
        list [dict get $plan label] [dict get $plan direction] [dict get $plan input] [dict get $plan held]
    }
} -result {{011 down B 0} {010 up A 1} {101 down A 0} {100 up B 1}}

test glitch-plan-3 {ACP2_X1 has only 100 and 101} -body {
    ::glitch_test::summary ACP2_X1
} -result {{100 up B} {101 down A}}

test glitch-plan-4 {C2R_X1 adds a reset glitch in each state that holds 1} -body {
    ::glitch_test::summary C2R_X1
} -result {{010 up A} {011 down B} {011 down RESET_B} {100 up B} {101 down A} {101 down RESET_B}}

test glitch-plan-5 {C2S_X1 adds a set glitch in each state that holds 0} -body {
    ::glitch_test::summary C2S_X1
} -result {{010 down SET_B} {010 up A} {011 down B} {100 down SET_B} {100 up B} {101 down A}}

test glitch-plan-6 {every listed glitch drives the next state to the complement of the stored value} -body {
    set wrong {}
    foreach name $::glitch_test::cells {
        set cell [::glitch_test::cell $name]
        set inputs [::harc::describe::inputs $cell]
        foreach plan [::harc::glitch::plan $cell] {
            lassign [dict get $plan state] vector held
            set at [lsearch -exact $inputs [dict get $plan input]]
            set flipped [lreplace $vector $at $at [expr {1 - [lindex $vector $at]}]]
            set stored [::harc::describe::stored $cell [dict get $plan state]]
            set after [expr {[::harc::describe::following $cell $flipped $held] ^ [::harc::describe::inverted $cell]}]
            if {[::harc::describe::following $cell $vector $held] != $held || $after != 1 - $stored
                    || [string index [dict get $plan label] end] != $stored} {
                lappend wrong "$name [dict get $plan label] [dict get $plan input]"
            }
        }
    }
    set wrong
} -result {}

# bisection

test glitch-bisect-1 {no upset, first, middle and last of ten} -body {
    lmap threshold {11 1 5 10} {
        set ::glitch_test::probed {}
        list [::harc::glitch::bisect 10 [list ::glitch_test::fake $threshold]] [lsort -integer -unique $::glitch_test::probed]
    }
} -result {{11 {5 8 9 10}} {1 {1 2 5}} {5 {2 3 4 5}} {10 {5 8 9 10}}}

test glitch-bisect-2 {every threshold is found and no probe leaves 1..count} -body {
    set wrong {}
    foreach count {1 2 3 7 10 200} {
        for {set threshold 1} {$threshold <= $count + 1} {incr threshold} {
            set ::glitch_test::probed {}
            set found [::harc::glitch::bisect $count [list ::glitch_test::fake $threshold]]
            set outside [lmap index $::glitch_test::probed {
                expr {$index < 1 || $index > $count ? $index : [continue]}
            }]
            if {$found != $threshold || [llength $outside]
                    || [llength $::glitch_test::probed] > ceil(log($count + 1) / log(2))} {
                lappend wrong "$count $threshold: $found, probed $::glitch_test::probed"
            }
        }
    }
    set wrong
} -result {}

# staircase

# least upsetting step at each coarse width, none above the top
proc ::glitch_test::surface {frontier step width} {
    lappend ::glitch_test::probed [list $step $width]
    set least [dict get $frontier $width]
    return [expr {$least ne "none" && $step >= $least}]
}

proc ::glitch_test::walk {frontier} {
    set ::glitch_test::probed {}
    set found [::harc::glitch::staircase 10 {2 5 10 20 50 100 200} [list ::glitch_test::surface $frontier]]
    return [list [expr {$found eq $frontier}] [llength $::glitch_test::probed]]
}

test glitch-stair-1 {the walk finds monotone frontiers in at most heights plus widths less one runs} -body {
    lmap frontier {
        {2 none 5 none 10 none 20 none 50 none 100 none 200 none}
        {2 none 5 none 10 none 20 none 50 none 100 none 200 10}
        {2 none 5 none 10 none 20 none 50 10 100 8 200 7}
        {2 10 5 10 10 10 20 10 50 10 100 10 200 1}
        {2 10 5 9 10 8 20 7 50 6 100 6 200 6}
        {2 1 5 1 10 1 20 1 50 1 100 1 200 1}
        {2 none 5 10 10 6 20 3 50 1 100 1 200 1}
    } {
        ::glitch_test::walk $frontier
    }
} -result {{1 7} {1 8} {1 11} {1 16} {1 12} {1 10} {1 14}}

test glitch-stair-2 {every monotone frontier of three heights and three widths is found} -body {
    set wrong {}
    set most 0
    foreach first {1 2 3 4} {
        foreach second {1 2 3 4} {
            foreach third {1 2 3 4} {
                if {$second > $first || $third > $second} {
                    continue
                }
                set frontier [lmap {width least} [list 2 $first 5 $second 10 $third] {
                    list $width [expr {$least > 3 ? "none" : $least}]
                }]
                set frontier [concat {*}$frontier]
                set ::glitch_test::probed {}
                set found [::harc::glitch::staircase 3 {2 5 10} [list ::glitch_test::surface $frontier]]
                set most [expr {max($most, [llength $::glitch_test::probed])}]
                if {$found ne $frontier} {
                    lappend wrong "$frontier: $found"
                }
            }
        }
    }
    list $wrong $most
} -result {{} 5}

# a failed run is an error that ends the walk
proc ::glitch_test::failing {step width} {
    lappend ::glitch_test::probed [list $step $width]
    if {$width == 5} {
        error "spice: run at $step of 10 and $width ps failed"
    }
    return 0
}

test glitch-stair-3 {a run that fails stops the walk with its error} -body {
    set ::glitch_test::probed {}
    set failed [catch {::harc::glitch::staircase 10 {2 5 10} ::glitch_test::failing} message]
    list $failed $message $::glitch_test::probed
} -result {1 {spice: run at 10 of 10 and 5 ps failed} {{10 2} {10 5}}}

# committed widths either side

test glitch-sides-1 {a width runs one below and itself, 1 ps only itself, none the widest} -body {
    lmap width {45 2 1 200 none} {::harc::glitch::sides $width}
} -result {{44 0 45 1} {1 0 2 1} {1 1} {199 0 200 1} {200 0}}

# study options

test glitch-study-1 {an unknown option, a missing run folder and a missing glitch are refused} -body {
    set path [file join $::glitch_test::root cells C2_X1.tcl]
    set netlist [::glitch_test::netlist C2_X1]
    lmap call [list [list 0 -depth 1] [list 0] [list 4 -dir $::glitch_test::work]] {
        catch {::harc::glitch::study $path $netlist typ_1p20V_25C {*}$call} message
        set message
    }
} -result {{glitch study has no option '-depth', expected -dir, -limits, -method, -search, -width, -cell} {glitch: a study needs its run folder} {glitch: C2_X1 has no glitch 4}}

test glitch-study-3 {a garbled method, a search with a committed width and a garbled width are refused} -body {
    set path [file join $::glitch_test::root cells C2_X1.tcl]
    set netlist [::glitch_test::netlist C2_X1]
    set dir [::glitch_test::folder refused]
    lmap call {{-method walk} {-search 2} {-search 1 -width 45} {-width 0} {-width 201} {-width 4x}} {
        catch {::harc::glitch::study $path $netlist typ_1p20V_25C 2 -dir $dir {*}$call} message
        set message
    }
} -result {{glitch: method 'walk' is not staircase, bisection or grid} {glitch: -search is 0 or 1, not '2'} {glitch: a study either searches its critical width or runs a committed one, not both} {glitch: committed critical width '0' is neither none nor a whole number of ps from 1 to 200} {glitch: committed critical width '201' is neither none nor a whole number of ps from 1 to 200} {glitch: committed critical width '4x' is neither none nor a whole number of ps from 1 to 200}}

test glitch-study-2 {an unknown corner is refused} -body {
    ::harc::glitch::corner nokit_1p20V_25C
} -returnCodes error -match glob -result {glitch: unknown corner 'nokit_1p20V_25C', expected one of typ_1p20V_25C, *}

# sources in ngspice

# One session on a deck that holds only the glitch source; each width is
# set with the same alter command as a study's runs.
test glitch-source-1 {1, 2 and 3 ps glitches peak at VDD with their width at half height} -body {
    set dir [::glitch_test::folder source]
    file mkdir $dir
    set deck [file join $dir source.cir]
    set channel [open $deck w]
    puts $channel "glitch source alone\nVglitch in 0 PWL(0 0 1e-9 0)\nRin in 0 1k\n.end"
    close $channel
    set wrong {}
    ::glitch_test::environment {
        set session [::harc::spice::start $deck -dir $dir]
        try {
            foreach width {1 2 3} {
                foreach {base peak lead trail} {0 max rise fall 1.2 min fall rise} {
                    set corners [::harc::glitch::points $base 1.2 [expr {$width * 1e-12}] 0.5e-9 1.2]
                    lassign [::harc::spice::ask session [list "alter @vglitch\[pwl\] = \[ [join $corners] \]" \
                        "tran 10p 1n" "meas tran peak $peak v(in)" \
                        "meas tran width trig v(in) val=0.6 $lead=1 targ v(in) val=0.6 $trail=1" \
                        "destroy all"] -require {peak width}] status measures
                    if {$status ne "ok"} {
                        error $measures
                    }
                    set top [expr {$base > 0 ? 0.0 : 1.2}]
                    if {abs([dict get $measures peak] - $top) > 1e-3
                            || abs([dict get $measures width] - $width * 1e-12) > 0.1e-12} {
                        lappend wrong "$width ps from $base V: $measures"
                    }
                }
            }
        } finally {
            ::harc::spice::stop $session
        }
    }
    set wrong
} -result {}

# DR5

test glitch-states-1 {every C2N_X1 glitch at full height and 200 ps upsets at typ} -body {
    set results {}
    foreach plan [::harc::glitch::plan [::glitch_test::cell C2N_X1]] {
        ::glitch_test::session C2N_X1 $::glitch_test::typ $plan c2n-[dict get $plan label] {
            set result [::harc::glitch::simulate session $context 1.2 200e-12]
            lappend results [dict get $plan label] [dict get $result upset]
        }
    }
    set results
} -result {011 1 010 1 101 1 100 1}

test glitch-states-2 {ACP2_X1 cannot hold 011, so its run fails before the glitch} -body {
    set plan [dict create state {{0 1} 1} label 011 input B direction down held 1]
    ::glitch_test::session ACP2_X1 $::glitch_test::typ $plan acp2-011 {
        ::harc::glitch::simulate session $context 1.2 200e-12
    }
} -returnCodes error -match glob -result {glitch: the output is at * V before the glitch, not within 10.0 % of 1.2 V}

test glitch-states-3 {ACP2_X1 holds 101 up to the glitch, and a run without its measure fails} -body {
    set plan [lindex [::harc::glitch::plan [::glitch_test::cell ACP2_X1]] 1]
    ::glitch_test::session ACP2_X1 $::glitch_test::typ $plan acp2-101 {
        set held [dict get [::harc::glitch::simulate session $context 1.2 200e-12] pre]
        dict set context output nonode
        set failed [catch {::harc::glitch::simulate session $context 1.2 200e-12} message]
    }
    list [expr {$held > 1.08}] $failed [string match {spice: ask * failed:*} $message]
} -result {1 1 1}

# DR7

# At each corner a direct run at the corner's VDD, written by the
# cross-check's own source, must agree with the study's full-height run at
# 100 ps, which is the first width its search tries.
foreach corner [dict keys [::harc::glitch::corners]] {
    test glitch-corner-$corner "a full-rail run at $corner matches the study's top row" -body {
        set study [::glitch_test::study $corner -search 1]
        set vdd [dict get $study vdd]
        set recorded [lmap run [dict get $study record] {
            lassign $run height width upset
            expr {$height == $vdd && $width == 100 ? $upset : [continue]}
        }]
        set cell [::glitch_test::cell C2_X1]
        set plan [lindex [::harc::glitch::plan $cell] 2]
        set run [::glitch_test::environment {
            ::harc::glitchcross::direct $cell $corner $plan [file normalize [::glitch_test::netlist C2_X1]] \
                $vdd 100e-12 [::glitch_test::folder direct-$corner]
        }]
        set width [dict get $study critical_width]
        list [expr {$width ne "none" && $width < 100}] [lsort -unique $recorded] [dict get $run upset] \
            [expr {abs([dict get $run applied] - 100e-12) <= 0.1e-12}]
    } -result {1 1 1 1}
}

# searches

# the staircase and the bisection of every glitch of C2_X1 at typ, and
# the whole grid of state 100, run once in the pool
proc ::glitch_test::walks {} {
    variable root
    variable walked
    if {[info exists walked]} {
        return $walked
    }
    set path [file join $root cells C2_X1.tcl]
    set netlist [file normalize [netlist C2_X1]]
    set count [llength [::harc::glitch::plan [cell C2_X1]]]
    set tasks {}
    foreach method {staircase bisection} {
        for {set index 0} {$index < $count} {incr index} {
            lappend tasks [list $method $index]
        }
    }
    lappend tasks {grid 2}
    set results [environment {
        ::harc::pool::run [lmap task $tasks {
            lassign $task method index
            dict create source [list [file join $root tcl harc glitch.tcl]] \
                call [list ::harc::glitch::study $path $netlist $::glitch_test::typ $index -method $method]
        }] [folder walks]
    }]
    set walked [dict create]
    foreach task $tasks result $results {
        dict set walked $task $result
    }
    return $walked
}

test glitch-search-1 {the coarse bisection and the whole coarse grid give one frontier} -body {
    set bisected [dict get [::glitch_test::walks] {bisection 2}]
    set whole [dict get [::glitch_test::walks] {grid 2}]
    set grid [lsort -unique [lmap run [dict get $whole record] {lrange $run 0 1}]]
    list [expr {[dict get $bisected frontier] eq [dict get $whole frontier]}] \
        [llength $grid] [expr {[dict get $bisected runs] < [dict get $whole runs]}]
} -result {1 70 1}

test glitch-search-2 {the frontier narrows with width and the critical width lies inside it} -body {
    set study [::glitch_test::study $::glitch_test::typ -search 1]
    set frontier [dict get $study frontier]
    set width [dict get $study critical_width]
    set steps [lmap {coarse least} $frontier {expr {$least eq "none" ? 11 : $least}}]
    set above [lindex [lmap {coarse least} $frontier {expr {$coarse >= $width ? $least : [continue]}}] 0]
    set below [lindex [lmap {coarse least} $frontier {expr {$coarse < $width ? $least : [continue]}}] end]
    list [expr {[lsort -integer -decreasing $steps] eq $steps}] $below [expr {$above <= 10}]
} -result {1 none 1}

test glitch-search-3 {the staircase and the bisection give one coarse frontier on every glitch of C2_X1} -body {
    set walked [::glitch_test::walks]
    set count [llength [::harc::glitch::plan [::glitch_test::cell C2_X1]]]
    set same {}
    set within {}
    for {set index 0} {$index < $count} {incr index} {
        set stair [dict get $walked [list staircase $index]]
        set bisection [dict get $walked [list bisection $index]]
        puts "[dict get $stair label] [dict get $stair input]: staircase [dict get $stair runs] runs,\
            bisection [dict get $bisection runs] runs, frontier [dict get $stair frontier]"
        lappend same [expr {[dict get $stair frontier] eq [dict get $bisection frontier]}]
        lappend within [expr {[dict get $stair runs] <= 16}]
    }
    list $count $same $within
} -result {4 {1 1 1 1} {1 1 1 1}}

test glitch-search-4 {a run past its count of points stops the study with an error} -body {
    set saved $::harc::glitch::limit
    set ::harc::glitch::limit 20
    try {
        set failed [catch {::glitch_test::environment {
            ::harc::glitch::study [file join $::glitch_test::root cells C2_X1.tcl] [::glitch_test::netlist C2_X1] \
                $::glitch_test::typ 2 -dir [::glitch_test::folder limited]
        }} message]
    } finally {
        set ::harc::glitch::limit $saved
    }
    list $failed [string match {spice: ask * failed:*an analysis took * points, above the limit of 20} $message]
} -result {1 1}

# a committed width, one picosecond either side of the found one
test glitch-check-1 {the found width brackets, one higher or lower does not} -body {
    set width [dict get [::glitch_test::study $::glitch_test::typ -search 1] critical_width]
    set cell [::glitch_test::cell C2_X1]
    set plan [lindex [::harc::glitch::plan $cell] 2]
    ::glitch_test::session C2_X1 $::glitch_test::typ $plan brackets {
        set record {}
        set checks [lmap shift {0 1 -1} {
            ::harc::glitch::bracket session $context record [expr {$width + $shift}]
        }]
    }
    list [lmap check $checks {dict get $check brackets}] \
        [lmap check $checks {lmap run [dict get $check runs] {dict get $run upset}}] [llength $record]
} -result {{1 0 0} {{0 1} {1 1} {0 0}} 6}

test glitch-check-2 {a width that no longer brackets names the glitch, the corner, both runs and the update} -body {
    set width [dict get [::glitch_test::study $::glitch_test::typ -search 1] critical_width]
    set study [::glitch_test::study $::glitch_test::typ -width [expr {$width + 1}]]
    list [string match "C2_X1 state 100 glitch up on B at typ_1p20V_25C: the committed critical width [expr {$width + 1}] ps\
        no longer brackets: at $width ps upset (output *), at [expr {$width + 1}] ps upset (output *); run make hardening-update" \
        [dict get $study problem]] [expr {[dict get $study runs] <= 18}] [dict get $study critical_width]
} -match glob -result {1 1 *}

# committed reference checked by the script

# the committed studies of C2_X1 at typ, as a list of records
proc ::glitch_test::committed {} {
    variable root
    set channel [open [file join $root views hardening glitch.txt]]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "study" && [dict get [lindex $line 1] cell] eq "C2_X1"
                && [dict get [lindex $line 1] corner] eq "typ_1p20V_25C"} {
            lappend found [lindex $line 1]
        }
    }
    return $found
}

# exit status and last lines of the script against a reference of records
proc ::glitch_test::check {name lines} {
    variable root
    set path [folder $name.txt]
    set channel [open $path w]
    puts $channel "# test reference $name"
    puts $channel [join $lines \n]
    close $channel
    set status [catch {environment {
        exec tclsh [file join $root scripts glitch.tcl] -corner typ_1p20V_25C -check $path \
            -out [folder $name-out.txt] C2_X1 2>@1
    }} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test glitch-reference-1 {a study missing from the reference, an extra one and a garbled line fail before any run} -body {
    set records [::glitch_test::committed]
    set extra [lindex $records 0]
    dict set extra label 110
    set cases [list missing [lmap record [lrange $records 1 end] {list study $record}] \
        extra [lmap record [concat $records [list $extra]] {list study $record}] \
        garbled [concat [lmap record $records {list study $record}] {{study {cell C2_X1 corner}}}] \
        twice [lmap record [concat $records [lrange $records 0 0]] {list study $record}]]
    lmap {name lines} $cases {
        lassign [::glitch_test::check $name $lines] status output
        list $status [expr {[string first "ngspice runs" $output] < 0}] [lindex [split [string trim $output] \n] end]
    }
} -match glob -result {{1 1 {glitch: * has no study of C2_X1 state 010 input A at typ_1p20V_25C; run make hardening-update}} {1 1 {glitch: * holds studies that the cells no longer have: C2_X1 typ_1p20V_25C 110 A; run make hardening-update}} {1 1 {hardening: * line 6 is not a study record}} {1 1 {glitch: * holds two studies of C2_X1 typ_1p20V_25C 010 A}}}

test glitch-reference-2 {a moved frontier and a moved width each fail and are named} -body {
    set records [::glitch_test::committed]
    set first [lindex $records 0]
    dict set first frontier [lreplace [dict get $first frontier] end end 1]
    set second [lindex $records 1]
    dict set second critical_width [expr {[dict get $second critical_width] - 1}]
    set records [lreplace $records 0 1 $first $second]
    lassign [::glitch_test::check moved [lmap record $records {list study $record}]] status output
    set lines [split [string trim $output] \n]
    list $status [lindex $lines end] \
        [llength [lsearch -all -glob $lines "C2_X1 state 010 glitch up on A at typ_1p20V_25C: the coarse frontier is now *, the committed one *; run make hardening-update"]] \
        [llength [lsearch -all -glob $lines "C2_X1 state [dict get $second label] glitch [dict get $second direction] on [dict get $second input] at typ_1p20V_25C: the committed critical width * ps no longer brackets: at * ps held (*), at * ps held (*); run make hardening-update"]]
} -result {1 {glitch: 2 of the committed figures no longer hold} 1 1}

# cross-check

# reported files holding the typ study with its critical width moved by
# shift ps
proc ::glitch_test::reported {shift} {
    variable work
    set study [dict remove [study typ_1p20V_25C -search 1] record]
    dict set study critical_width [expr {[dict get $study critical_width] + $shift}]
    set path [file join $work reported$shift.txt]
    set channel [open $path w]
    puts $channel "# the typ study of C2_X1 state 100, critical width moved by $shift ps"
    puts $channel [list study $study]
    close $channel
    return $path
}

proc ::glitch_test::cross {shift} {
    variable root
    set dir [folder cross$shift]
    environment {
        ::harc::glitchcross::check [reported $shift] [file join $root cells C2_X1.tcl] \
            [netlist C2_X1] typ_1p20V_25C 100 $dir
    }
}

test glitch-cross-1 {the reported critical width holds one step either side} -body {
    set result [::glitch_test::cross 0]
    list [dict get $result problems] [dict get $result below upset] [dict get $result at upset] \
        [expr {abs([dict get $result at applied] - [dict get $result study critical_width] * 1e-12) <= 0.1e-12}]
} -result {{} 0 1 1}

test glitch-cross-2 {a critical width reported 1 ps high or low fails} -body {
    lmap shift {1 -1} {
        lmap problem [dict get [::glitch_test::cross $shift] problems] {
            regsub {^at [0-9]+ ps the cell (holds|upsets).*$} $problem {\1}
        }
    }
} -result {upsets holds}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::glitch_test::work
}
cleanupTests
