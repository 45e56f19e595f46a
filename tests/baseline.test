package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe characterise liberty datasheet} {
    source [file join $root tcl harc $part.tcl]
}
source [file join $root scripts baseline.tcl]

set kit_path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit [::harc::liberty::read $kit_path]
set baseline [::harc::datasheet::figures \
    [::harc::liberty::read [file join $root views baseline harc_baseline_typ_1p20V_25C.lib]] C2_X1_BASE]
set work [file join $root build tests baseline-[pid]]
file delete -force $work
file mkdir $work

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
    ::harc::datasheet::figures $kit C2_X1_BASE
} -returnCodes error -result {datasheet: the Liberty holds 0 cells named C2_X1_BASE}

# equivalents

proc description {name} {
    global root
    return [::harc::describe::load [file join $root tests cases cells $name.tcl]]
}

proc environment {body} {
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

# a changed copy of one entry of the table, for one test
proc altered {name key value body} {
    set saved $::harc::baseline::equivalents
    dict set ::harc::baseline::equivalents $name $key $value
    catch {uplevel 1 $body} result options
    set ::harc::baseline::equivalents $saved
    return -options $options $result
}

test baseline-equivalent-1 {every equivalent has its cell's ports, in order} -body {
    lmap name {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1} {
        dict get [::harc::baseline::describe $name [description $name]] name
    }
} -result {C2_X1_BASE C2N_X1_BASE C2R_X1_BASE C2S_X1_BASE ACP2_X1_BASE}

test baseline-equivalent-2 {the gates and their area} -body {
    join [lmap name {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1} {
        list $name [::harc::baseline::gateNames $name] [format %.4f [::harc::baseline::area $name]]
    }] \n
} -result {C2_X1 {two sg13g2_nand2_1 and one sg13g2_o21ai_1} 23.5872
C2N_X1 {two sg13g2_nor2_1 and one sg13g2_a21oi_1} 23.5872
C2R_X1 {one sg13g2_o21ai_1, one sg13g2_a21oi_1 and one sg13g2_nor2_1} 25.4016
C2S_X1 {one sg13g2_nand2_1, one sg13g2_o21ai_1 and one sg13g2_nand3_1} 25.4016
ACP2_X1 {one sg13g2_o21ai_1 and one sg13g2_inv_1} 14.5152}

test baseline-equivalent-3 {the subcircuit joins the kit's pins in the kit's order} -body {
    set text [::harc::baseline::subcircuit C2R_X1]
    lrange [split $text \n] 3 end-2
} -result {{.subckt C2R_X1_BASE A B RESET_B Q VDD VSS} {xany any A B RESET_B VDD VSS sg13g2_o21ai_1} {xhold hold A B Q VDD VSS sg13g2_a21oi_1} {xout Q any hold VDD VSS sg13g2_nor2_1}}

test baseline-equivalent-4 {a gate that is not a kit cell fails} -body {
    altered C2_X1 gates {{nand sg13g2_nand2_1 {A A B B Y ab}} {hold nokit_o21ai_1 {A1 A A2 B B1 Q Y hold}}} {
        ::harc::baseline::subcircuit C2_X1
    }
} -returnCodes error -result {baseline: C2_X1 gate hold is 'nokit_o21ai_1', which is not a cell of sg13g2_stdcell}

test baseline-equivalent-5 {a pin left open or a pin the gate lacks fails} -body {
    set open [altered C2_X1 gates {{nand sg13g2_nand2_1 {A A Y ab}}} {
        catch {::harc::baseline::subcircuit C2_X1} message
        set message
    }]
    set extra [altered C2_X1 gates {{nand sg13g2_nand2_1 {A A B B C Q Y ab}}} {
        catch {::harc::baseline::subcircuit C2_X1} message
        set message
    }]
    list $open $extra
} -result {{baseline: C2_X1 gate nand leaves pin B of sg13g2_nand2_1 unconnected} {baseline: C2_X1 gate nand connects C, which sg13g2_nand2_1 does not have}}

test baseline-equivalent-6 {ports that differ from the cell's fail} -body {
    ::harc::baseline::describe C2_X1 [description C2N_X1]
} -returnCodes error -result {baseline: C2_X1 has the ports A B QN VDD VSS, and its equivalent A B Q VDD VSS}

test baseline-equivalent-7 {a cell without an equivalent fails} -body {
    ::harc::baseline::equivalent C3_X1
} -returnCodes error -result {baseline: C3_X1 has no shipped-gate equivalent}

# The walk starts where the inputs set the output and passes each vector
# with each value the cell can hold there: for C2_X1 01 and 10 with Q at
# 0 and at 1.
test baseline-walk-1 {the walk of C2_X1 and of C2R_X1} -body {
    list [::harc::baseline::walk [description C2_X1]] [llength [::harc::baseline::walk [description C2R_X1]]]
} -result {{{{0 0} 0} {{1 0} 0} {{1 1} 1} {{0 1} 1} {{1 1} 1} {{1 0} 1} {{0 0} 0} {{0 1} 0}} 11}

# one ngspice run for each equivalent at typ, on the kit's gate netlists
test baseline-function-1 {every equivalent follows its cell's function at every vector} -body {
    environment {
        join [lmap name {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1} {
            set netlist [file join $work ${name}_BASE.spice]
            ::harc::write $netlist [::harc::baseline::subcircuit $name]
            set rows [::harc::baseline::check [::harc::baseline::describe $name [description $name]] \
                $netlist ${name}_BASE [file join $work $name]]
            list $name [lmap row $rows {string cat [lindex $row 0] : [lindex $row 1]}]
        }] \n
    }
} -result {C2_X1 {00:0 10:0 11:1 01:1 11:1 10:1 00:0 01:0}
C2N_X1 {00:1 10:1 11:0 01:0 11:0 10:0 00:1 01:1}
C2R_X1 {000:0 100:0 110:0 010:0 011:0 111:1 011:1 001:0 101:0 111:1 101:1}
C2S_X1 {000:1 100:1 110:1 010:1 011:1 111:1 101:1 001:0 101:0 001:0 011:0}
ACP2_X1 {00:0 10:0 11:1 01:0 11:1 10:1}}

# ACP2_X1's equivalent drops Q as soon as A falls, where C2_X1 holds it
test baseline-function-2 {an equivalent of another function fails the check} -body {
    environment {
        set netlist [file join $work wrong.spice]
        ::harc::write $netlist [string map {ACP2_X1_BASE C2_X1_BASE} [::harc::baseline::subcircuit ACP2_X1]]
        ::harc::baseline::check [::harc::baseline::describe C2_X1 [description C2_X1]] \
            $netlist C2_X1_BASE [file join $work wrong]
    }
} -returnCodes error -result {baseline: C2_X1_BASE at step 3 (AB = 01) gives 0.000 V where the function gives 1}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
