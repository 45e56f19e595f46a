set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc glitchcross.tcl]

set usage "usage: tclsh scripts/glitch_cross.tcl ?-in FILE? ?-cell NAME? ?-corner NAME? ?-state LABEL? ?-input PIN? ?-dir FOLDER?"
set options [dict create -in [file join $root build hardening glitch.txt] -cell C2_X1 \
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
file delete -force $dir

if {[catch {
    ::harc::glitchcross::check [dict get $options -in] [file join $root cells $cell.tcl] \
        [file join $root build extracted $cell.spice] $corner $label $dir [dict get $options -input]
} result]} {
    puts $result
    puts "glitch cross-check: $what: FAIL (not run)"
    exit 1
}

set study [dict get $result study]
set width [dict get $study critical_width]
set what "$what [dict get $study input] at $width ps"
foreach side {below at} asked [list [expr {$width - 1}] $width] {
    set run [dict get $result $side]
    puts [format "%-5s asked %3d ps, applied %.3f ps, peak %.4f V, output %.4f V after the window, %s" \
        $side $asked [expr {[dict get $run applied] * 1e12}] [dict get $run peak] [dict get $run late] \
        [expr {[dict get $run upset] ? "upset" : "held"}]]
}
if {[llength [dict get $result problems]]} {
    foreach problem [dict get $result problems] {
        puts "  $problem"
    }
    puts "glitch cross-check: $what: FAIL"
    exit 1
}
puts "glitch cross-check: $what: pass"
