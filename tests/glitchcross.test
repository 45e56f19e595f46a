package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::glitchcross_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases glitch]

    # other sessions may run this file at the same time
    variable work [file join $root build tests glitchcross-[pid]]
}
source [file join $::glitchcross_test::root tcl harc glitchcross.tcl]
file delete -force $::glitchcross_test::work
file mkdir $::glitchcross_test::work

proc ::glitchcross_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::glitchcross_test::reported {name {label 100} {input ""}} {
    ::harc::glitchcross::reported [case $name] C2_X1 typ_1p20V_25C $label $input
}

# corners of a source line in ps and V, rounded
proc ::glitchcross_test::corners {line} {
    if {![regexp {^Vglitch \S+ 0 PWL\(([^)]*)\)$} $line -> list]} {
        error "not a glitch source: $line"
    }
    lmap {time value} $list {list [format %.4f [expr {$time * 1e12}]] [format %.4f $value]}
}

# half-height width of a corner list {time value ...} in s, by linear
# interpolation
proc ::glitchcross_test::halfWidth {corners base top} {
    set half [expr {($base + $top) / 2.0}]
    set crossings {}
    foreach {time value} $corners {
        if {[info exists previous]} {
            lassign $previous before level
            if {($level - $half) * ($value - $half) < 0 || ($value == $half && $level != $half)} {
                lappend crossings [expr {$before + ($half - $level) / ($value - $level) * ($time - $before)}]
            }
        }
        set previous [list $time $value]
    }
    if {[llength $crossings] != 2} {
        error "the source crosses half height [llength $crossings] times"
    }
    return [expr {[lindex $crossings 1] - [lindex $crossings 0]}]
}

proc ::glitchcross_test::run {applied peak pre late} {
    return [dict create applied $applied peak $peak pre $pre late $late upset 0]
}

# reported point

test glitchcross-reported-1 {the study of one state is found among others} -body {
    set study [::glitchcross_test::reported studies.txt]
    list [dict get $study critical_width] [dict get $study input] [dict get $study direction]
} -result {45 B up}

test glitchcross-reported-2 {the same state at another corner is its own study} -body {
    dict get [::harc::glitchcross::reported [::glitchcross_test::case studies.txt] C2_X1 slow_1p08V_125C 100] vdd
} -result 1.08

test glitchcross-reported-3 {a missing file fails} -body {
    ::glitchcross_test::reported nofile.txt
} -returnCodes error -match glob -result {glitch cross-check: */nofile.txt is missing, so there is no reported point to check}

test glitchcross-reported-4 {a file without the state fails, and so does an empty one} -body {
    lmap name {absent.txt empty.txt} {
        catch {::glitchcross_test::reported $name} message
        regsub {^.*/} $message {}
    }
} -result {{absent.txt has no study of C2_X1 typ_1p20V_25C 100} {empty.txt has no study of C2_X1 typ_1p20V_25C 100}}

test glitchcross-reported-5 {two studies of the state fail} -body {
    ::glitchcross_test::reported twice.txt
} -returnCodes error -match glob -result {glitch cross-check: */twice.txt has 2 studies of C2_X1 typ_1p20V_25C 100 (lines 3, 5)}

test glitchcross-reported-6 {an unbalanced line, an unknown word and an odd dict are garbled} -body {
    lmap name {unbalanced.txt unknown_word.txt odd_dict.txt} {
        catch {::glitchcross_test::reported $name} message
        lindex [regexp -inline {line [0-9]+ of \S+ is garbled} $message] 0
    }
} -match glob -result {{line 3 of */unbalanced.txt is garbled} {line 2 of */unknown_word.txt is garbled} {line 2 of */odd_dict.txt is garbled}}

test glitchcross-reported-7 {a study without a critical width fails} -body {
    ::glitchcross_test::reported no_width.txt
} -returnCodes error -match glob -result {glitch cross-check: line 2 of */no_width.txt has no critical_width: study *}

test glitchcross-reported-8 {a critical width of none leaves nothing to check} -body {
    ::glitchcross_test::reported width_none.txt
} -returnCodes error -match glob -result {*reports no critical width for C2_X1 typ_1p20V_25C 100, so there is no frontier point to check}

test glitchcross-reported-9 {a critical width that is not a whole positive ps is garbled} -body {
    lmap name {width_real.txt width_zero.txt} {
        catch {::glitchcross_test::reported $name} message
        lindex [regexp -inline {garbled critical width .*$} $message] 0
    }
} -result {{garbled critical width '4.5e1'} {garbled critical width '0'}}

test glitchcross-reported-10 {an input picks one of the state's studies} -body {
    list [catch {::glitchcross_test::reported studies.txt 100 A} message] [regsub {^.*/} $message {}]
} -result {1 {studies.txt has no study of C2_X1 typ_1p20V_25C 100 A}}

# checks refused before any run

proc ::glitchcross_test::check {name} {
    variable root
    variable work
    ::harc::glitchcross::check [case $name] [file join $root cells C2_X1.tcl] \
        [file join $root build extracted C2_X1.spice] typ_1p20V_25C 100 [file join $work $name]
}

test glitchcross-check-1 {a critical width of 1 ps leaves no width below it} -body {
    ::glitchcross_test::check width_one.txt
} -returnCodes error -result {glitch cross-check: the critical width of C2_X1 100 at typ_1p20V_25C is 1 ps, which leaves no width below it to run}

test glitchcross-check-2 {a study whose direction disagrees with the cell fails} -body {
    ::glitchcross_test::check direction.txt
} -returnCodes error -result {glitch cross-check: the study reports glitch down on B in state 100, but the cell's plan has up}

test glitchcross-check-3 {a study on an input that cannot flip the state fails} -body {
    ::glitchcross_test::check input.txt
} -returnCodes error -result {glitch cross-check: C2_X1 has no glitch on A in state 100}

# source

test glitchcross-source-1 {1, 2 and 3 ps up glitches} -body {
    lmap width {1e-12 2e-12 3e-12} {
        ::glitchcross_test::corners [::harc::glitchcross::stimulus b 0 1.2 $width]
    }
} -result {{{0.0000 0.0000} {500.0000 0.0000} {501.0000 1.2000} {502.0000 0.0000}} {{0.0000 0.0000} {500.0000 0.0000} {502.0000 1.2000} {504.0000 0.0000}} {{0.0000 0.0000} {500.0000 0.0000} {502.0000 1.2000} {503.0000 1.2000} {505.0000 0.0000}}}

test glitchcross-source-2 {a 45 ps down glitch from 1.08 V} -body {
    ::glitchcross_test::corners [::harc::glitchcross::stimulus a 1.08 1.08 45e-12]
} -result {{0.0000 1.0800} {500.0000 1.0800} {502.0000 0.0000} {545.0000 0.0000} {547.0000 1.0800}}

test glitchcross-source-3 {every whole width to 200 ps is applied at half height} -body {
    set wrong {}
    for {set width 1} {$width <= 200} {incr width} {
        regexp {PWL\(([^)]*)\)} [::harc::glitchcross::stimulus b 0 1.2 [expr {$width * 1e-12}]] -> corners
        set applied [::glitchcross_test::halfWidth $corners 0 1.2]
        if {abs($applied - $width * 1e-12) > 1e-18} {
            lappend wrong $width
        }
    }
    set wrong
} -result {}

test glitchcross-source-4 {a width or height of zero is refused} -body {
    list [catch {::harc::glitchcross::stimulus b 0 1.2 0}] [catch {::harc::glitchcross::stimulus b 0 0 1e-12}]
} -result {1 1}

test glitchcross-source-5 {the study's deck gets the source and one run's measures} -body {
    set cell [::harc::describe::load [file join $::glitchcross_test::root cells C2_X1.tcl]]
    set plan [lindex [::harc::glitch::plan $cell] 2]
    set netlist [file join $::glitchcross_test::root build extracted C2_X1.spice]
    set deck [::harc::glitchcross::deck $cell typ_1p20V_25C $plan $netlist 1.2 45e-12]
    lmap line [split [string trim $deck] \n] {
        expr {[regexp {^(Vglitch|\.tran|\.meas|\.end)} $line] ? $line : [continue]}
    }
} -result {{Vglitch b 0 PWL(0.000000000e+00 0.000000000e+00 5.000000000e-10 0.000000000e+00 5.020000000e-10 1.200000000e+00 5.450000000e-10 1.200000000e+00 5.470000000e-10 0.000000000e+00)} {.tran 1e-11 3.557e-09} {.meas tran pre find v(q) at=4.99e-10} {.meas tran late find v(q) at=3.547e-09} {.meas tran applied trig v(b) val=0.6 rise=1 targ v(b) val=0.6 fall=1} {.meas tran peak max v(b) from=0 to=3.547e-09} .end}

# judgement of one run

proc ::glitchcross_test::faults {applied peak pre {held 0} {base 0}} {
    ::harc::glitchcross::faults [run $applied $peak $pre 0] 45e-12 1.2 $base $held 1.2
}

test glitchcross-faults-1 {an applied width within 0.1 ps either side passes} -body {
    list [::glitchcross_test::faults 45.09e-12 1.2 0] [::glitchcross_test::faults 44.91e-12 1.2 0]
} -result {{} {}}

test glitchcross-faults-2 {an applied width just past 0.1 ps either side fails} -body {
    list [::glitchcross_test::faults 45.11e-12 1.2 0] [::glitchcross_test::faults 44.89e-12 1.2 0]
} -result {{{the applied width is 45.11 ps, not the asked 45.00 ps}} {{the applied width is 44.89 ps, not the asked 45.00 ps}}}

test glitchcross-faults-3 {a doubled width fails} -body {
    ::glitchcross_test::faults 90e-12 1.2 0
} -result {{the applied width is 90.00 ps, not the asked 45.00 ps}}

test glitchcross-faults-4 {a peak just past 1 mV either side fails} -body {
    list [::glitchcross_test::faults 45e-12 1.1989 0] [::glitchcross_test::faults 45e-12 1.2011 0] \
        [::glitchcross_test::faults 45e-12 1.1991 0] [::glitchcross_test::faults 45e-12 0.0011 1.2 1 1.2]
} -result {{{the input peaks at 1.1989 V, not at 1.2 V}} {{the input peaks at 1.2011 V, not at 1.2 V}} {} {{the input peaks at 0.0011 V, not at 0.0 V}}}

test glitchcross-faults-5 {an output just past 10 % of its rail before the glitch fails} -body {
    list [::glitchcross_test::faults 45e-12 1.2 0.1190] [::glitchcross_test::faults 45e-12 1.2 0.1210] \
        [::glitchcross_test::faults 45e-12 1.2 1.0810 1] [::glitchcross_test::faults 45e-12 1.2 1.0790 1]
} -result {{} {{the output is at 0.1210 V before the glitch, not within 10.0 % of 0.0 V}} {} {{the output is at 1.0790 V before the glitch, not within 10.0 % of 1.2 V}}}

# verdict

proc ::glitchcross_test::side {width upset {faults {}}} {
    return [list $width [dict create upset $upset late [expr {$upset ? 1.2 : 0.0}]] $faults]
}

test glitchcross-verdict-1 {held below and upset at the critical width passes} -body {
    ::harc::glitchcross::verdict [::glitchcross_test::side 44 0] [::glitchcross_test::side 45 1]
} -result {}

test glitchcross-verdict-2 {an upset below or a hold at the critical width fails, in either order} -body {
    list [::harc::glitchcross::verdict [::glitchcross_test::side 44 1] [::glitchcross_test::side 45 1]] \
        [::harc::glitchcross::verdict [::glitchcross_test::side 44 0] [::glitchcross_test::side 45 0]] \
        [llength [::harc::glitchcross::verdict [::glitchcross_test::side 44 1] [::glitchcross_test::side 45 0]]]
} -result {{{at 44 ps the cell upsets (output 1.2000 V after the window), but the study reports none}} {{at 45 ps the cell holds (output 0.0000 V after the window), but the study reports an upset}} 2}

test glitchcross-verdict-3 {a run's own faults fail the check} -body {
    ::harc::glitchcross::verdict [::glitchcross_test::side 44 0 {{the applied width is 88.00 ps, not the asked 44.00 ps}}] \
        [::glitchcross_test::side 45 1]
} -result {{at 44 ps: the applied width is 88.00 ps, not the asked 44.00 ps}}

# script

proc ::glitchcross_test::script {args} {
    variable root
    variable work
    set status [catch {
        exec tclsh [file join $root scripts glitch_cross.tcl] -dir [file join $work script] {*}$args 2>@1
    } output options]
    set lines [split [string trim $output] \n]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        set lines [lrange $lines 0 end-1]
    }
    return [list $status [lindex $lines end]]
}

test glitchcross-script-1 {a missing report stops the script with a verdict} -body {
    ::glitchcross_test::script -in [::glitchcross_test::case nofile.txt]
} -result {1 {glitch cross-check: C2_X1 typ_1p20V_25C 100: FAIL (not run)}}

test glitchcross-script-2 {a garbled report stops the script with a verdict} -body {
    ::glitchcross_test::script -in [::glitchcross_test::case unbalanced.txt]
} -result {1 {glitch cross-check: C2_X1 typ_1p20V_25C 100: FAIL (not run)}}

test glitchcross-script-3 {an unknown option is refused} -body {
    lindex [::glitchcross_test::script -width 45] 0
} -result 2

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::glitchcross_test::work
}
# critical height, refused before any run

test glitchcross-height-1 {a first, missing or garbled least height step is refused} -body {
    set found {}
    foreach name {height_step_one height_none height_garbled} {
        catch {::harc::glitchcross::checkHeight [::glitchcross_test::case $name.txt] \
            [file join $::glitchcross_test::root cells C2_X1.tcl] no_netlist.spice typ_1p20V_25C 100 \
            [file join [::tcltest::temporaryDirectory] height]} message
        lappend found $message
    }
    join $found \n
} -result {glitch cross-check: the least upsetting height step of C2_X1 100 at typ_1p20V_25C and 200 ps is '1', which leaves no step below it to run
glitch cross-check: the least upsetting height step of C2_X1 100 at typ_1p20V_25C and 200 ps is 'none', which leaves no step below it to run
glitch cross-check: the frontier of C2_X1 100 at typ_1p20V_25C is garbled: '2 none 50'}

test glitchcross-height-2 {an unknown figure stops the script} -body {
    ::glitchcross_test::script -figure area
} -result {2 {usage: tclsh scripts/glitch_cross.tcl ?-figure width|height? ?-in FILE? ?-cell NAME? ?-corner NAME? ?-state LABEL? ?-input PIN? ?-dir FOLDER?}}

cleanupTests
