set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc glitchcross.tcl]

set usage "usage: tclsh scripts/glitch_cross.tcl ?-figure width|height? ?-in FILE? ?-cell NAME? ?-corner NAME? ?-state LABEL? ?-input PIN? ?-dir FOLDER?"
set options [dict create -figure width -in "" -cell C2_X1 \
    -corner typ_1p20V_25C -state 100 -input "" -dir [file join $root build hardening glitch-cross]]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "glitch cross-check: unknown option $option\n$usage"
        exit 2
    }
    dict set options $option $value
}
set cell [dict get $options -cell]
set corner [dict get $options -corner]
set label [dict get $options -state]
set what "$cell $corner $label"
set dir [file normalize [dict get $options -dir]]
set figure [dict get $options -figure]
if {$figure ni {width height}} {
    puts stderr "glitch cross-check: -figure is width or height, not '$figure'\n$usage"
    exit 2
}
set command [expr {$figure eq "width" ? "check" : "checkHeight"}]

# the committed critical width, and the coarse frontier that CI has just walked
if {[dict get $options -in] eq ""} {
    dict set options -in [expr {$figure eq "width" ? [file join $root views hardening glitch.txt]
        : [file join $root build hardening glitch.txt]}]
}
file delete -force [file join $dir $figure]

if {[catch {
    ::harc::glitchcross::$command [dict get $options -in] [file join $root cells $cell.tcl] \
        [file join $root build extracted $cell.spice] $corner $label [file join $dir $figure] \
        [dict get $options -input]
} result]} {
    puts $result
    puts "glitch cross-check: $what[expr {$figure eq "height" ? " height" : ""}]: FAIL (not run)"
    exit 1
}

set study [dict get $result study]
if {$figure eq "width"} {
    set width [dict get $study critical_width]
    set what "$what [dict get $study input] at $width ps"
    foreach side {below at} asked [list [expr {$width - 1}] $width] {
        set run [dict get $result $side]
        puts [format "%-5s asked %3d ps, applied %.3f ps, peak %.4f V, output %.4f V after the window, %s" \
            $side $asked [expr {[dict get $run applied] * 1e12}] [dict get $run peak] [dict get $run late] \
            [expr {[dict get $run upset] ? "upset" : "held"}]]
    }
} else {
    set width [dict get $result width]
    set what "$what [dict get $study input] height at $width ps"
    foreach side {below at} asked [dict get $result heights] {
        set run [dict get $result $side]
        puts [format "%-5s asked %.4f V, peak %.4f V, applied %.3f ps, output %.4f V after the window, %s" \
            $side $asked [dict get $run peak] [expr {[dict get $run applied] * 1e12}] [dict get $run late] \
            [expr {[dict get $run upset] ? "upset" : "held"}]]
    }
}
if {[llength [dict get $result problems]]} {
    foreach problem [dict get $result problems] {
        puts "  $problem"
    }
    puts "glitch cross-check: $what: FAIL"
    exit 1
}
puts "glitch cross-check: $what: pass"
