package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::sta_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases sta]
    variable work [file join $root build tests sta-[pid]]
    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    variable cells {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1}
}
foreach part {describe walk} {
    source [file join $::sta_test::root tcl harc $part.tcl]
}
file delete -force $::sta_test::work
file mkdir $::sta_test::work

proc ::sta_test::liberty {corner} {
    variable root
    return [file join $root views lib $corner harc_$corner.lib]
}

proc ::sta_test::write {name text} {
    variable work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Times each input edge from port to port, as a list of {from to edge
# timed} with timed 1 where OpenSTA finds a path and 0 where it reports
# none. A warning, an error or a report that is neither fails.
proc ::sta_test::timed {liberty netlist top sdc pairs} {
    set lines [list "read_liberty {$liberty}" "read_verilog {$netlist}" "link_design $top" "read_sdc {$sdc}"]
    foreach {from to} $pairs {
        foreach edge {rise fall} {
            lappend lines "puts {@@ $from $to $edge}" \
                "report_checks -${edge}_from \[get_ports $from\] -to \[get_ports $to\]"
        }
    }
    set script [write $top-[file rootname [file tail $liberty]].tcl [join $lines \n]\n]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta: $output"
    }
    set found {}
    set heading ""
    set section ""
    foreach line [concat [split $output \n] {{@@ end}}] {
        if {[regexp {^(Warning|Error)} $line]} {
            error "sta: $line"
        }
        if {[string match "@@ *" $line]} {
            if {$heading ne ""} {
                lassign $heading - from to edge
                set none [regexp {(?n)^No paths found\.$} $section]
                set path [expr {[regexp "(?n)^Startpoint: $from " $section] && [regexp "(?n)^Endpoint: $to " $section]}]
                if {$none == $path} {
                    error "sta: the report of $edge from $from to $to is neither a path nor none:\n$section"
                }
                lappend found [list $from $to $edge $path]
            }
            set heading $line
            set section ""
            continue
        }
        if {$heading ne ""} {
            append section $line \n
        }
    }
    if {[llength $found] != [llength $pairs]} {
        error "sta: [llength $found] reports for [llength $pairs] edges"
    }
    return $found
}

# One instance of every cell for each input and constant state of the
# others, with the input on a port of its own. Each entry of the list is
# {from to cell pin vector} with the vector in input order.
proc ::sta_test::tied {} {
    variable root
    variable cells
    set ports {}
    set instances {}
    set found {}
    set number 0
    foreach name $cells {
        set cell [::harc::describe::load [file join $root cells $name.tcl]]
        set inputs [::harc::describe::inputs $cell]
        set output [::harc::walk::output $cell]
        foreach pin $inputs {
            foreach others [::harc::describe::vectors [expr {[llength $inputs] - 1}]] {
                set at [lsearch -exact $inputs $pin]
                set vector [linsert $others $at -]
                set connections [lmap input $inputs level $vector {
                    expr {$input eq $pin ? ".$input\(a$number)" : ".$input\(1'b$level)"}
                }]
                lappend connections ".$output\(q$number)"
                lappend ports a$number q$number
                lappend instances "    input a$number;" "    output q$number;" \
                    "    $name u$number ([join $connections {, }]);"
                lappend found [list a$number q$number $name $pin $vector]
                incr number
            }
        }
    }
    set text "module tied ([join $ports {, }]);\n[join $instances \n]\nendmodule\n"
    return [list $text $found]
}

# 1 where the function moves the output on the pin's edge in some state
# with the other inputs as the vector gives
proc ::sta_test::moves {cell pin vector edge} {
    set at [lsearch -exact [::harc::describe::inputs $cell] $pin]
    foreach flip [::harc::walk::flips $cell $pin $edge] {
        if {[lreplace [lindex $flip 0] $at $at -] eq $vector} {
            return 1
        }
    }
    return 0
}

# ACP2_X1 with B tied to 1 is a buffer of A, so both edges of A reach Q
foreach corner $::sta_test::corners {
    test sta-tie-$corner "both edges of A reach Q through ACP2_X1 with B tied to 1 at $corner" -body {
        ::sta_test::timed [::sta_test::liberty $corner] [file join $::sta_test::cases tie.v] tie \
            [file join $::sta_test::cases tie.sdc] {a q}
    } -result {{a q rise 1} {a q fall 1}}
}

# The clear and preset arcs are left out: OpenSTA leaves them untimed by
# default, as for any flip-flop.
foreach corner $::sta_test::corners {
    test sta-tied-$corner "every data arc is timed exactly where the function moves the output, the other inputs tied, at $corner" -body {
        lassign [::sta_test::tied] text entries
        set netlist [::sta_test::write tied.v $text]
        set pairs [concat {*}[lmap entry $entries {lrange $entry 0 1}]]
        set results [::sta_test::timed [::sta_test::liberty $corner] $netlist tied \
            [file join $::sta_test::cases tie.sdc] $pairs]
        set wrong {}
        set checked 0
        set moving 0
        foreach entry $entries {
            lassign $entry from to name pin vector
            set cell [::harc::describe::load [file join $::sta_test::root cells $name.tcl]]
            foreach edge {rise fall} level {1 0} {
                if {[::harc::walk::outputEdge $cell $pin $level] ne ""
                        && [dict get [::harc::walk::arcKind $cell $pin $level] type] ne "combinational"} continue
                set result [lsearch -inline -index 2 [lsearch -all -inline -index 0 $results $from] $edge]
                set wanted [::sta_test::moves $cell $pin $vector $level]
                if {[lindex $result 3] != $wanted} {
                    lappend wrong "$name $pin $edge with [join $vector {}]: timed [lindex $result 3], moves $wanted"
                }
                incr checked
                incr moving $wanted
            }
        }
        list $checked $moving $wrong
    } -result {64 22 {}}
}

# the checker itself

test sta-check-1 {an unknown cell fails} -body {
    ::sta_test::timed [::sta_test::liberty typ_1p20V_25C] [file join $::sta_test::cases unknown.v] tie \
        [file join $::sta_test::cases tie.sdc] {a q}
} -returnCodes error -match glob -result {sta: *}

test sta-check-2 {a missing Liberty fails} -body {
    ::sta_test::timed [file join $::sta_test::cases missing.lib] [file join $::sta_test::cases tie.v] tie \
        [file join $::sta_test::cases tie.sdc] {a q}
} -returnCodes error -match glob -result {sta: *cannot read*}

test sta-check-3 {a port that is not in the design fails} -body {
    ::sta_test::timed [::sta_test::liberty typ_1p20V_25C] [file join $::sta_test::cases tie.v] tie \
        [file join $::sta_test::cases tie.sdc] {b q}
} -returnCodes error -match glob -result {sta: *}

file delete -force $::sta_test::work
cleanupTests
