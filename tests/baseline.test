package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe characterise liberty datasheet} {
    source [file join $root tcl harc $part.tcl]
}

set kit_path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit [::harc::liberty::read $kit_path]
set baseline [::harc::datasheet::figures \
    [::harc::liberty::read [file join $root build baseline harc_baseline_typ_1p20V_25C.lib]] C2_BASE]

# one kit arc at a slew and load: delay and output slew
proc stage {cell pin output kind transition slew load} {
    global kit
    set group [lindex [::harc::liberty::children $kit cell [list $cell]] 0]
    foreach candidate [::harc::liberty::children $group pin [list $output]] {
        foreach timing [::harc::liberty::children $candidate timing] {
            if {[::harc::liberty::attribute $timing related_pin] ne $pin} continue
            set delay [::harc::liberty::interpolate [::harc::liberty::readTable $kit \
                [lindex [::harc::liberty::children $timing $kind] 0]] $slew $load]
            set edge [::harc::liberty::interpolate [::harc::liberty::readTable $kit \
                [lindex [::harc::liberty::children $timing $transition] 0]] $slew $load]
            return [list $delay $edge]
        }
    }
    error "no arc $pin to $output in $cell"
}

proc pin_capacitance {cell pin} {
    global kit
    set group [lindex [::harc::liberty::children $kit cell [list $cell]] 0]
    return [::harc::liberty::attribute [lindex [::harc::liberty::children $group pin [list $pin]] 0] capacitance]
}

# hand sum of the two kit stages on each path to Q
set load [expr {0.0234 + [pin_capacitance sg13g2_o21ai_1 B1]}]
lassign [stage sg13g2_nand2_1 A Y cell_fall fall_transition 0.0966 [pin_capacitance sg13g2_nand2_1 A]] first edge
lassign [stage sg13g2_nand2_1 A Y cell_rise rise_transition $edge $load] second
set rise_sum [expr {$first + $second}]
lassign [stage sg13g2_o21ai_1 A1 Y cell_rise rise_transition 0.0966 [pin_capacitance sg13g2_nand2_1 B]] first edge
lassign [stage sg13g2_nand2_1 B Y cell_fall fall_transition $edge $load] second
set fall_sum [expr {$first + $second}]

proc ratio {measured estimate} {
    return [expr {$measured / $estimate}]
}

test baseline-1 {Q rise from A against the kit's stage delays} -body {
    set value [ratio [dict get $baseline delay {A rise}] $rise_sum]
    expr {$value > 0.77 && $value < 1.3 ? "within" : "off by $value"}
} -result within

test baseline-2 {Q fall from A against the kit's stage delays} -body {
    set value [ratio [dict get $baseline delay {A fall}] $fall_sum]
    expr {$value > 0.77 && $value < 1.3 ? "within" : "off by $value"}
} -result within

test baseline-3 {rise and fall sums differ enough to show a swapped edge} -body {
    expr {$fall_sum / $rise_sum > 1.3}
} -result 1

test baseline-4 {area of two nand2 and one o21ai} -body {
    format %.4f [dict get $baseline area]
} -result 23.5872

test baseline-5 {a Liberty without the cell fails} -body {
    ::harc::datasheet::figures $kit C2_BASE
} -returnCodes error -result {datasheet: the Liberty holds 0 cells named C2_BASE}

cleanupTests
