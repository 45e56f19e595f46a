namespace eval ::harc::glitchcross {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # source and run timing, kept apart from the study's own values
    variable edge 2e-12
    variable start 0.5e-9
    variable window 3e-9
    variable step 10e-12
    variable limit 100000

    # applied width and peak against the asked ones, pre-glitch output
    # against its rail as a fraction of VDD
    variable tolerance 0.1e-12
    variable peakTolerance 1e-3
    variable margin 0.1
}

if {[info commands ::harc::glitch::deck] eq ""} {
    source [file join [file dirname [info script]] glitch.tcl]
}

# reported point

# The study of one cell, corner and state in a glitch.txt file, as a dict.
# Comment and blank lines are skipped; every other line must read as
# "study DICT". A coarse frontier has no critical width.
proc ::harc::glitchcross::reported {path cell corner label {input ""} {figure width}} {
    if {![file exists $path]} {
        error "glitch cross-check: $path is missing, so there is no reported point to check"
    }
    if {[catch {open $path} channel]} {
        error "glitch cross-check: $path cannot be read"
    }
    set text [read $channel]
    close $channel

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || [lindex $line 0] ne "study"
                || [catch {dict size [lindex $line 1]}]} {
            error "glitch cross-check: line $number of $path is garbled: $line"
        }
        set study [lindex $line 1]
        foreach key [list cell corner label input direction [expr {$figure eq "width" ? "critical_width" : "frontier"}]] {
            if {![dict exists $study $key]} {
                error "glitch cross-check: line $number of $path has no $key: $line"
            }
        }
        if {[dict get $study cell] eq $cell && [dict get $study corner] eq $corner
                && [dict get $study label] eq $label
                && ($input eq "" || [dict get $study input] eq $input)} {
            lappend found $number $study
        }
    }

    set what "$cell $corner $label[expr {$input eq "" ? "" : " $input"}]"
    if {![llength $found]} {
        error "glitch cross-check: $path has no study of $what"
    }
    if {[llength $found] > 2} {
        error "glitch cross-check: $path has [expr {[llength $found] / 2}] studies of $what\
            (lines [join [dict keys $found] {, }])"
    }
    lassign $found number study
    if {$figure ne "width"} {
        return $study
    }
    set width [dict get $study critical_width]
    if {$width eq "none"} {
        error "glitch cross-check: line $number of $path reports no critical width for $what,\
            so there is no frontier point to check"
    }
    if {![string is digit -strict $width] || $width < 1} {
        error "glitch cross-check: line $number of $path has a garbled critical width '$width'"
    }
    return $study
}

# source

# Trapezoid whose level crosses half height at start + rise/2 and exactly
# one width later, each edge the smaller of edge and width.
proc ::harc::glitchcross::stimulus {node base height width} {
    variable edge
    variable start
    if {!($height > 0) || !($width > 0)} {
        error "glitch cross-check: height $height V and width $width s must both be positive"
    }
    set rise [expr {$width < $edge ? $width : $edge}]
    set top [expr {$base > 0 ? $base - $height : $base + $height}]
    set up [expr {$start + $rise / 2.0}]
    set down [expr {$up + $width}]

    set corners [list 0 $base [expr {$up - $rise / 2.0}] $base [expr {$up + $rise / 2.0}] $top]
    if {$down - $up > $rise * (1 + 1e-9)} {
        lappend corners [expr {$down - $rise / 2.0}] $top
    }
    lappend corners [expr {$down + $rise / 2.0}] $base
    set text [lmap {time value} $corners {format "%.9e %.9e" $time $value}]
    return "Vglitch $node 0 PWL([join $text])"
}

# end of the source's last edge
proc ::harc::glitchcross::ending {width} {
    variable edge
    variable start
    return [expr {$start + $width + ($width < $edge ? $width : $edge)}]
}

# direct run

# The study's deck with its source line replaced and the analysis and
# measures of a single run added.
proc ::harc::glitchcross::deck {cell corner plan netlist height width {limits ""}} {
    variable start
    variable window
    variable step
    set context [::harc::glitch::context $cell $corner $plan $limits]
    set base [dict get $context base]
    set output [dict get $context output]
    set input [::harc::glitch::node [dict get $plan input]]

    set lines {}
    set replaced 0
    foreach line [split [string trimright [::harc::glitch::deck $cell $corner $plan $netlist $limits]] \n] {
        if {[regexp -nocase {^\s*vglitch\s} $line]} {
            incr replaced
            set line [stimulus $input $base $height $width]
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend lines $line
    }
    if {$replaced != 1} {
        error "glitch cross-check: the study's deck has $replaced glitch sources, expected one"
    }

    set late [expr {[ending $width] + $window}]
    set half [expr {$base > 0 ? $base - $height / 2.0 : $base + $height / 2.0}]
    lassign [expr {$base > 0 ? {fall rise min} : {rise fall max}}] leading trailing peak
    lappend lines ".tran [format %.6g $step] [format %.6g [expr {$late + 10e-12}]]" \
        ".meas tran pre find v($output) at=[format %.6g [expr {$start - 1e-12}]]" \
        ".meas tran late find v($output) at=[format %.6g $late]" \
        ".meas tran applied trig v($input) val=[format %.9g $half] $leading=1\
            targ v($input) val=[format %.9g $half] $trailing=1" \
        ".meas tran peak $peak v($input) from=0 to=[format %.6g $late]" \
        .end
    return "[join $lines \n]\n"
}

# One direct run in its own ngspice process: upset, the output before the
# glitch and after the window, the applied half-height width in s and the
# input's peak.
proc ::harc::glitchcross::direct {cell corner plan netlist height width dir {limits ""}} {
    variable limit
    file mkdir $dir
    set path [file join $dir direct.cir]
    set channel [open $path w]
    puts -nonewline $channel [deck $cell $corner $plan $netlist $height $width $limits]
    close $channel
    set measures [::harc::spice::run $path -dir $dir -limit $limit -require {pre late applied peak}]

    set context [::harc::glitch::context $cell $corner $plan $limits]
    set vdd [dict get $context vdd]
    set late [dict get $measures late]
    set upset [expr {[dict get $context held] ? $late < $vdd / 2.0 : $late > $vdd / 2.0}]
    return [dict create upset $upset pre [dict get $measures pre] late $late \
        applied [dict get $measures applied] peak [dict get $measures peak]]
}

# judgement

# Problems of one run against the asked width (s) and height (V); an empty
# list is a run that may be judged.
proc ::harc::glitchcross::faults {run width height base held vdd} {
    variable tolerance
    variable peakTolerance
    variable margin
    set found {}
    set rail [expr {$held ? $vdd : 0.0}]
    if {abs([dict get $run pre] - $rail) > $margin * $vdd} {
        lappend found "the output is at [format %.4f [dict get $run pre]] V before the glitch,\
            not within [expr {$margin * 100}] % of $rail V"
    }
    set applied [dict get $run applied]
    if {abs($applied - $width) > $tolerance} {
        lappend found "the applied width is [format %.2f [expr {$applied * 1e12}]] ps,\
            not the asked [format %.2f [expr {$width * 1e12}]] ps"
    }
    set top [expr {$base > 0 ? $base - $height : $base + $height}]
    if {abs([dict get $run peak] - $top) > $peakTolerance} {
        lappend found "the input peaks at [format %.4f [dict get $run peak]] V, not at $top V"
    }
    return $found
}

# Verdict of the runs one step either side of a critical width: the width
# below must not upset and the critical width must. Each argument is a
# list of width in ps, run and its faults.
proc ::harc::glitchcross::verdict {below at} {
    set found {}
    foreach {width run faults} [concat $below $at] side {below at} {
        foreach fault $faults {
            lappend found "at $width ps: $fault"
        }
        set expected [expr {$side eq "at"}]
        if {[dict get $run upset] != $expected} {
            lappend found "at $width ps the cell [expr {$expected ? "holds" : "upsets"}]\
                (output [format %.4f [dict get $run late]] V after the window), but the study\
                reports [expr {$expected ? "an upset" : "none"}]"
        }
    }
    return $found
}

# check

# Cross-check of one reported critical width at full height. The result is
# a dict: the reported study, the two runs, and problems (empty on a pass).
proc ::harc::glitchcross::check {report cellPath netlist corner label dir {input ""} {limits ""}} {
    set cell [::harc::describe::load $cellPath]
    set netlist [file normalize $netlist]
    set name [dict get $cell name]
    set study [reported $report $name $corner $label $input]
    set plans {}
    foreach plan [::harc::glitch::plan $cell] {
        if {[dict get $plan label] eq $label && [dict get $plan input] eq [dict get $study input]} {
            lappend plans $plan
        }
    }
    if {[llength $plans] != 1} {
        error "glitch cross-check: $name has no glitch on [dict get $study input] in state $label"
    }
    set plan [lindex $plans 0]
    if {[dict get $plan direction] ne [dict get $study direction]} {
        error "glitch cross-check: the study reports glitch [dict get $study direction] on\
            [dict get $study input] in state $label, but the cell's plan has [dict get $plan direction]"
    }

    set width [dict get $study critical_width]
    if {$width < 2} {
        error "glitch cross-check: the critical width of $name $label at $corner is $width ps,\
            which leaves no width below it to run"
    }
    set context [::harc::glitch::context $cell $corner $plan $limits]
    set vdd [dict get $context vdd]
    set sides {}
    foreach asked [list [expr {$width - 1}] $width] folder {below at} {
        set run [direct $cell $corner $plan $netlist $vdd [expr {$asked * 1e-12}] \
            [file join $dir $folder] $limits]
        lappend sides [list $asked $run [faults $run [expr {$asked * 1e-12}] $vdd \
            [dict get $context base] [dict get $context held] $vdd]]
    }
    return [dict create study $study below [lindex $sides 0 1] at [lindex $sides 1 1] \
        problems [verdict {*}$sides]]
}

# Cross-check of one reported critical height: at the widest coarse
# width, one height step below the least upsetting step must hold and the
# step itself must upset. The result is a dict as check gives, with the
# width and the two heights in V.
proc ::harc::glitchcross::checkHeight {report cellPath netlist corner label dir {input ""} {limits ""}} {
    set cell [::harc::describe::load $cellPath]
    set netlist [file normalize $netlist]
    set name [dict get $cell name]
    set study [reported $report $name $corner $label $input height]
    set plan ""
    foreach candidate [::harc::glitch::plan $cell] {
        if {[dict get $candidate label] eq $label && [dict get $candidate input] eq [dict get $study input]} {
            set plan $candidate
        }
    }
    if {$plan eq ""} {
        error "glitch cross-check: $name has no glitch on [dict get $study input] in state $label"
    }
    set frontier [dict get $study frontier]
    if {[catch {dict size $frontier}] || ![llength $frontier]} {
        error "glitch cross-check: the frontier of $name $label at $corner is garbled: '$frontier'"
    }
    set width [lindex $frontier end-1]
    set step [lindex $frontier end]
    set steps [dict get $::harc::glitch::coarse heights]
    if {![string is integer -strict $step] || $step < 2 || $step > $steps} {
        error "glitch cross-check: the least upsetting height step of $name $label at $corner\
            and $width ps is '$step', which leaves no step below it to run"
    }
    set context [::harc::glitch::context $cell $corner $plan $limits]
    set vdd [dict get $context vdd]
    set sides {}
    set heights {}
    foreach asked [list [expr {$step - 1}] $step] folder {below at} {
        set height [::harc::glitch::height $asked $steps $vdd]
        lappend heights $height
        set run [direct $cell $corner $plan $netlist $height [expr {$width * 1e-12}] \
            [file join $dir height-$folder] $limits]
        lappend sides [list $width $run [faults $run [expr {$width * 1e-12}] $height \
            [dict get $context base] [dict get $context held] $vdd]]
    }
    set problems {}
    foreach side $sides height $heights expected {0 1} {
        lassign $side width run faults
        foreach fault $faults {
            lappend problems "at [format %.3f $height] V: $fault"
        }
        if {[dict get $run upset] != $expected} {
            lappend problems "at [format %.3f $height] V and $width ps the cell\
                [expr {$expected ? "holds" : "upsets"}] (output [format %.4f [dict get $run late]] V\
                after the window), but the study reports [expr {$expected ? "an upset" : "none"}]"
        }
    }
    return [dict create study $study width $width heights $heights below [lindex $sides 0 1] \
        at [lindex $sides 1 1] problems $problems]
}
