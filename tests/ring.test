package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::ring_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases ring]
    variable work [file join $root build tests ring-[pid]]
    variable corner typ_1p20V_25C
    variable orders {C2_X1 {A B Q VDD VSS} sg13g2_inv_1 {Y A VDD VSS}}
}

foreach part {budget liberty block dims forks ring} {
    source [file join $::ring_test::root tcl harc $part.tcl]
}
file delete -force $::ring_test::work
file mkdir $::ring_test::work

proc ::ring_test::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc ::ring_test::write {name text} {
    variable work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the values of the latest sign-off run that simulated the ring
proc ::ring_test::values {} {
    variable root
    return [::harc::ring::newest [list [file join $root build signoff harc spec values.csv] \
        [file join $root build signoff harc.sim.ring spec values.csv]]]
}

proc ::ring_test::vdd {} {
    variable root
    variable corner
    foreach item [dict get [::harc::budget::readConfig [file join $root signoff harc.toml]] arrays corner] {
        if {[dict get $item name] eq $corner && [dict exists $item vdd]} {
            return [dict get $item vdd]
        }
    }
    error "corner $corner has no vdd"
}

proc ::ring_test::inputs {args} {
    variable root
    variable corner
    return [::harc::ring::inputs $root -corner $corner {*}$args]
}

# the project's inputs, read once
proc ::ring_test::project {} {
    variable project
    if {![info exists project]} {
        set project [inputs]
    }
    return $project
}

proc ::ring_test::comparison {} {
    variable comparison
    variable corner
    if {![info exists comparison]} {
        set values [values]
        set comparison [::harc::ring::compare [project] \
            [::harc::ring::measured $values ring_cycle_time $corner] \
            [::harc::ring::measured $values ring_energy $corner] [vdd]]
    }
    return $comparison
}

# the HARC Liberty of the corner with every match of from changed, and
# the kit's beside it
proc ::ring_test::liberty {name from to} {
    variable root
    variable corner
    set text [read [file join $root views lib $corner harc_$corner.lib]]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the Liberty"
    }
    set path [write $name [string map [list $from $to] $text]]
    return [list $path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]]
}

# the extracted block with one change
proc ::ring_test::netlist {name from to} {
    variable root
    set text [read [file join $root build block harc_demo.spice]]
    set at [string first $from $text]
    if {$at < 0} {
        error "'$from' is not in the extracted block"
    }
    return [write $name [string replace $text $at [expr {$at + [string length $from] - 1}] $to]]
}

# the comparison at typ_1p20V_25C

test ring-hand-1 {the measured cycle time lies within 25 % of the hand sum around the loop that sets it} -body {
    set result [::ring_test::comparison]
    puts [format "ring cycle time: hand %.4f ns, measured %.4f ns, ratio %.3f" \
        [dict get $result hand_ns] [dict get $result measured_ns] [dict get $result period_ratio]]
    dict get $result period_agrees
} -result 1

test ring-hand-2 {the measured energy per cycle lies within 25 % of the hand figure} -body {
    set result [::ring_test::comparison]
    puts [format "ring energy: hand %.1f fJ (%.1f fF switched), measured %.1f fJ, ratio %.3f" \
        [dict get $result hand_fj] [dict get $result capacitance_ff] [dict get $result measured_fj] \
        [dict get $result energy_ratio]]
    dict get $result energy_agrees
} -result 1

# either polarity of the same loop may lead, as the two are within 1 %
test ring-hand-3 {the period is set by the enable loop backward through all four stages, with one token} -body {
    set result [::ring_test::comparison]
    list [expr {[dict get $result loop] in {
        {en1- ring_t- en4- r4_t+ en3+ r3_t+ en2+ r2_t+ free2-}
        {en1+ ring_t+ en4+ r4_t- en3- r3_t- en2- r2_t- free2+}}}] [dict get $result tokens]
} -result {1 1}

test ring-hand-4 {every instance and net of the ring is found in the extraction} -body {
    set inputs [::ring_test::project]
    list [dict size [dict get $inputs cells]] [lsort [dict keys [dict get $inputs nets]]]
} -result {15 {RESET_B SET_B en1 en2 en3 en4 free2 i3_f i3_t r2_f r2_t r3_f r3_t r4_f r4_t ring_f ring_t run}}

test ring-hand-5 {a measured figure twice or half the hand one fails} -body {
    set result [::ring_test::comparison]
    set found {}
    foreach figure {hand_ns hand_fj} {
        set hand [dict get $result $figure]
        lappend found [::harc::ring::agrees [expr {2 * $hand}] $hand] [::harc::ring::agrees [expr {$hand / 2}] $hand]
    }
    set found
} -result {0 0 0 0}

# band

test ring-band-1 {ratios at and just inside the bounds agree} -body {
    lmap measured {0.75 0.7501 1.2499 1.25} {::harc::ring::agrees $measured 1.0}
} -result {1 1 1 1}

test ring-band-2 {ratios just past either bound fail} -body {
    lmap measured {0.7499 1.2501} {::harc::ring::agrees $measured 1.0}
} -result {0 0}

test ring-band-3 {a figure that is not a number, or no hand figure, fails} -body {
    set found {}
    foreach {measured hand} {nan 1.0 1.09ns 1.0 1.0 0 1.0 {}} {
        catch {::harc::ring::agrees $measured $hand} message
        lappend found $message
    }
    join $found \n
} -result {ring: cannot compare 'nan' with '1.0'
ring: cannot compare '1.09ns' with '1.0'
ring: cannot compare '1.0' with '0'
ring: cannot compare '1.0' with ''}

# inputs that cannot be read

test ring-input-1 {a missing Liberty fails} -body {
    ::ring_test::inputs -liberty [list [file join $::ring_test::work no_such.lib]]
} -returnCodes error -match glob -result {ring: cannot read the Liberty *no_such.lib}

test ring-input-2 {a truncated Liberty fails} -body {
    set text [::ring_test::read [file join $::ring_test::root views lib typ_1p20V_25C harc_typ_1p20V_25C.lib]]
    set path [::ring_test::write truncated.lib [string range $text 0 [expr {[string length $text] / 2}]]]
    ::ring_test::inputs -liberty [list $path]
} -returnCodes error -match glob -result {liberty: *}

test ring-input-3 {a Liberty without a cell of the ring fails} -body {
    ::ring_test::inputs -liberty [::ring_test::liberty no_c2n.lib "cell (C2N_X1)" "cell (C2N_X9)"]
} -returnCodes error -result {ring: no Liberty holds the cell C2N_X1}

test ring-input-4 {a garbled delay table fails} -body {
    set libraries [::ring_test::liberty garbled.lib "values ( \\\n            \"0." "values ( \\\n            \"x."]
    set inputs [::ring_test::inputs -liberty $libraries]
    dict with inputs {}
    ::harc::ring::period $libraries $loads $cells
} -returnCodes error -match glob -result {liberty: values of * hold 'x.*'}

test ring-input-5 {a Liberty arc with no condition that fits fails} -body {
    set libraries [::ring_test::liberty no_arc.lib {when : "B&SET_B";} {when : "!B&!SET_B";}]
    set inputs [::ring_test::inputs -liberty $libraries]
    dict with inputs {}
    ::harc::ring::period $libraries $loads $cells
} -returnCodes error -result {ring: 0 groups give C2S_X1 A to Q rise}

test ring-input-6 {a missing extracted block fails} -body {
    ::ring_test::inputs -netlist [file join $::ring_test::work no_such.spice]
} -returnCodes error -match glob -result {ring: cannot read the extracted block *no_such.spice}

test ring-input-7 {a garbled capacitor in the extracted block fails} -body {
    ::ring_test::inputs -netlist [::ring_test::netlist garbled.spice "C1 " "C1 x "]
} -returnCodes error -match glob -result {ring: cannot read the capacitor 'C1 x *'}

test ring-input-8 {a ring cell missing from the extraction fails} -body {
    set text [::ring_test::read [file join $::ring_test::root build block harc_demo.spice]]
    set kept [lsearch -all -inline -not -regexp [split $text \n] {^X\S+ .* ring_t VDD VSS C2S_X1$}]
    ::ring_test::inputs -netlist [::ring_test::write no_s1.spice [join $kept \n]]
} -returnCodes error -match glob -result {ring: no single extracted instance matches *s1_t*}

test ring-input-9 {a missing cell netlist fails} -body {
    ::ring_test::inputs -cells [list [file join $::ring_test::work no_such_cell.spice]]
} -returnCodes error -match glob -result {ring: cannot read the cell netlist *no_such_cell.spice}

test ring-input-10 {a missing Verilog fails} -body {
    ::ring_test::inputs -verilog [list [file join $::ring_test::work no_such.v]]
} -returnCodes error -match glob -result {ring: cannot read the Verilog *no_such.v}

# the extraction reader and the matching

test ring-extracted-1 {instances take their cells' port order, and wiring adds up on each net} -body {
    set block [::harc::ring::extracted [::ring_test::read [file join $::ring_test::cases pair.spice]] pair $::ring_test::orders]
    list [dict get $block instances] [dict map {net value} [dict get $block wiring] {format %.5f $value}]
} -result {{X1 {cell C2_X1 pins {A d B e Q m_x VDD VDD VSS VSS}} X2 {cell sg13g2_inv_1 pins {Y q A m_x VDD VDD VSS VSS}}} {m_x 0.00200 q 0.00075}}

test ring-extracted-2 {an instance a node short fails} -body {
    ::harc::ring::extracted [::ring_test::read [file join $::ring_test::cases pair_short.spice]] pair $::ring_test::orders
} -returnCodes error -result {ring: X1 has 4 nodes for the 5 ports of C2_X1}

test ring-extracted-3 {an unreadable capacitance fails} -body {
    ::harc::ring::extracted [::ring_test::read [file join $::ring_test::cases pair_garbled.spice]] pair $::ring_test::orders
} -returnCodes error -result {unreadable capacitance "1.5ff"}

test ring-extracted-4 {a cell without a port order fails} -body {
    ::harc::ring::extracted [::ring_test::read [file join $::ring_test::cases pair.spice]] pair {C2_X1 {A B Q VDD VSS}}
} -returnCodes error -result {ring: no netlist gives the port order of sg13g2_inv_1}

test ring-match-1 {the instances of a module are found from its ports} -body {
    set module [::harc::ring::module [::ring_test::read [file join $::ring_test::cases pair.v]] stage]
    set block [::harc::ring::extracted [::ring_test::read [file join $::ring_test::cases pair.spice]] pair $::ring_test::orders]
    ::harc::ring::match $module {d d e e q m_x} $block
} -result {nets {d d e e q m_x} instances {keep X1}}

test ring-match-2 {two extracted instances that fit alike fail} -body {
    set module [::harc::ring::module [::ring_test::read [file join $::ring_test::cases pair.v]] stage]
    set block [::harc::ring::extracted [::ring_test::read [file join $::ring_test::cases pair_twice.spice]] pair $::ring_test::orders]
    ::harc::ring::match $module {d d e e} $block
} -returnCodes error -result {ring: no single extracted instance matches keep}

test ring-module-1 {a module's instances are read with their named connections, comments aside} -body {
    set text [::ring_test::read [file join $::ring_test::cases pair.v]]
    list [::harc::ring::module $text stage] [dict get [::harc::ring::module $text pair] instances flip]
} -result {{ports {d e q} instances {keep {cell C2_X1 pins {A d B e Q q}}}} {cell sg13g2_inv_1 pins {A m Y q}}}

test ring-module-2 {a missing module fails} -body {
    ::harc::ring::module [::ring_test::read [file join $::ring_test::cases pair.v]] ring
} -returnCodes error -result {ring: no module ring in the Verilog}

test ring-module-3 {a statement that is not an instance fails} -body {
    ::harc::ring::module "module odd (a);\n    input a;\n    assign b = a;\nendmodule\n" odd
} -returnCodes error -result {verilog:3: "assign" is not read in a structural netlist}

# the event graph

test ring-graph-1 {four edges hold a token as RESET_B releases the ring} -body {
    lmap edge [::harc::ring::edges] {
        expr {[::harc::ring::marked $edge $::harc::ring::reset] ? [list [dict get $edge from] [dict get $edge to]] : [continue]}
    }
} -result {{r4_t- ring_t-} {ring_t+ r2_t+} {en2+ r2_t+} {en3- r3_t-}}

test ring-graph-2 {every loop holds a token} -body {
    set loops [::harc::ring::loops [::harc::ring::edges]]
    set empty 0
    foreach loop $loops {
        set tokens 0
        foreach edge $loop {
            incr tokens [::harc::ring::marked $edge $::harc::ring::reset]
        }
        if {!$tokens} {
            incr empty
        }
    }
    list [llength $loops] $empty
} -result {24 0}

# ring_two_tokens as the event graph reads it: stage 3 holds data at reset
test ring-graph-3 {two tokens leave the enable loop without a token, which fails as a stopped ring} -body {
    set saved $::harc::ring::reset
    dict set ::harc::ring::reset r3_t 0
    dict set ::harc::ring::reset en2 0
    catch {::harc::ring::period {} {} {}} message
    set ::harc::ring::reset $saved
    set message
} -match glob -result {ring: the loop en1? ring_t? en4? r4_t? en3? r3_t? en2? r2_t? free2? holds no token, so the ring would stop}

test ring-graph-4 {when conditions read the given pins and fail on others} -body {
    list [::harc::ring::holds "B&SET_B" {B 1 SET_B 1}] [::harc::ring::holds "!B&SET_B" {B 1 SET_B 1}] \
        [::harc::ring::holds "(!A&!B)|(A&!B)" {A 1 B 0}] [catch {::harc::ring::holds "A&B" {B 1}} message] $message
} -result {1 0 1 1 {ring: the condition names A, which the arc does not give}}

# measured figures

test ring-values-1 {a figure is read at its corner} -body {
    ::harc::ring::measured [file join $::ring_test::cases values.csv] ring_cycle_time typ_1p20V_25C
} -result 1.0929

test ring-values-2 {a missing file, row or corner fails} -body {
    set found {}
    foreach {file row corner} {no_such.csv ring_cycle_time typ_1p20V_25C values.csv ring_energy slow_1p08V_125C
            values.csv ring_period typ_1p20V_25C} {
        catch {::harc::ring::measured [file join $::ring_test::cases $file] $row $corner} message
        lappend found [regsub -all {\S*/} $message ""]
    }
    join $found \n
} -result {ring: cannot read the sign-off values no_such.csv
ring: values.csv holds 0 values of ring_energy at slow_1p08V_125C
ring: values.csv holds 0 values of ring_period at typ_1p20V_25C}

test ring-values-3 {a garbled, short, repeated or schematic figure fails} -body {
    set found {}
    foreach file {values_garbled.csv values_short.csv values_twice.csv values_schematic.csv values_header.csv} {
        catch {::harc::ring::measured [file join $::ring_test::cases $file] ring_cycle_time typ_1p20V_25C} message
        lappend found [regsub -all {\S*/} $message ""]
    }
    join $found \n
} -result {ring: ring_cycle_time at typ_1p20V_25C in values_garbled.csv is '1.09ns', not a number
ring: values_short.csv: cannot read 'ring_cycle_time,typ_1p20V_25C,1.0929'
ring: values_twice.csv holds 2 values of ring_cycle_time at typ_1p20V_25C
ring: ring_cycle_time at typ_1p20V_25C in values_schematic.csv comes from the schematic netlist, not the extracted one
ring: values_header.csv does not start with the sign-off values header}

test ring-values-4 {the newer of two values files is read, and none fails} -body {
    set older [::ring_test::write older.csv [::ring_test::read [file join $::ring_test::cases values.csv]]]
    set newer [::ring_test::write newer.csv [::ring_test::read [file join $::ring_test::cases values.csv]]]
    file mtime $older [expr {[clock seconds] - 60}]
    list [file tail [::harc::ring::newest [list $older $newer]]] [file tail [::harc::ring::newest [list $newer $older]]] \
        [catch {::harc::ring::newest [list [file join $::ring_test::work none.csv]]} message] [file tail $message]
} -result {newer.csv newer.csv 1 {none.csv exists; run signoff first}}

# planted faults of the block

proc ::ring_test::patched {patch} {
    variable root
    variable work
    set copy [file join $work [file rootname $patch]]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root block] $copy
    exec patch -d $copy -p1 -s < [file join $root tests faults $patch]
    return $copy
}

proc ::ring_test::changed {copy file module} {
    variable root
    set before [dict get [::harc::ring::module [read [file join $root block $file]] $module] instances]
    set after [dict get [::harc::ring::module [read [file join $copy block $file]] $module] instances]
    set found {}
    dict for {name instance} $before {
        if {[dict get $after $name] ne $instance} {
            lappend found $name [dict get $after $name]
        }
    }
    return $found
}

test ring-fault-1 {ring_two_tokens turns only s3_t into a C2R_X1 cleared by RESET_B} -body {
    ::ring_test::changed [::ring_test::patched ring_two_tokens.patch] wchb_ring.v wchb_ring
} -result {s3_t {cell C2R_X1 pins {A i3_t B en3 RESET_B RESET_B Q r3_t}}}

test ring-fault-2 {dimxs_rails_swapped exchanges only the output rails of the DIMxS AND} -body {
    ::ring_test::changed [::ring_test::patched dimxs_rails_swapped.patch] harc_demo.v harc_demo
} -result {dimxs {cell and_dimxs pins {a_t xa_t a_f xa_f b_t xb_t b_f xb_f q_t dimxs_q_f q_f dimxs_q_t}}}

test ring-fault-3 {the block faults are marked as deliberate test bugs} -body {
    lmap patch {ring_two_tokens dimxs_rails_swapped} {
        string match "deliberate test bug*" [lindex [split [::ring_test::read [file join $::ring_test::root tests faults $patch.patch]] \n] 0]
    }
} -result {1 1}

file delete -force $::ring_test::work
cleanupTests
