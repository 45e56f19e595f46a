set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util kit liberty} {
    source [file join $root tcl harc $part.tcl]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/compare_lib.tcl REFERENCE.lib CANDIDATE.lib"
    exit 2
}
lassign $argv referencePath candidatePath

# a time within 0.5 % or 1 ps, an energy within 0.5 %
set share 0.005
set floor 1e-12

if {[catch {
    set result [::harc::liberty::compare [::harc::liberty::read $referencePath] \
        [::harc::liberty::read $candidatePath] $share $floor]
} message]} {
    puts stderr "compare_lib: $message"
    exit 1
}
dict for {quantity measures} [dict get $result largest] {
    dict for {measure entry} $measures {
        lassign $entry amount point
        lassign $point key slew load value other
        puts [format "largest %s difference of %s: %.4g at %s slew %s load %s (%s against %s)" \
            $measure $quantity $amount $key $slew $load $other $value]
    }
}
foreach point [dict get $result outside] {
    lassign $point key slew load value other
    puts "outside: $key slew $slew load $load: $other against $value"
}
foreach item [dict get $result unmatched] {
    puts "unmatched: [join $item {: }]"
}
puts "[llength [dict get $result outside]] points outside $share or [expr {$floor * 1e12}] ps,\
    [llength [dict get $result unmatched]] unmatched"
exit [expr {[llength [dict get $result outside]] || [llength [dict get $result unmatched]]}]
