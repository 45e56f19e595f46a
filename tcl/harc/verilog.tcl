namespace eval ::harc::verilog {
    # the kit's nominal point, in ns and pF
    variable nominal {slew 0.0966 load 0.0234}
}

foreach {part command} {describe ::harc::describe::load walk ::harc::walk::outputEdge} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}

proc ::harc::verilog::ports {cell kinds} {
    set found {}
    dict for {port kind} [dict get $cell ports] {
        if {$kind in $kinds} {lappend found $port}
    }
    return $found
}

# every value that the next-state function gives once each x among the
# inputs and the stored value is read as 0 and as 1
proc ::harc::verilog::outcomes {cell inputs output levels stored} {
    set choices [list {}]
    foreach level [concat $levels [list $stored]] {
        set next {}
        foreach choice $choices {
            foreach value [expr {$level eq "x" ? {0 1} : [list $level]}] {
                lappend next [linsert $choice end $value]
            }
        }
        set choices $next
    }
    set found {}
    foreach choice $choices {
        set values [dict create $output [lindex $choice end]]
        foreach pin $inputs value [lrange $choice 0 end-1] {
            dict set values $pin $value
        }
        lappend found [expr {[::harc::describe::next $cell $values] ? 1 : 0}]
    }
    return [lsort -unique $found]
}

# Rows of a sequential UDP: one row where the inputs set the output
# whatever it holds, and one for each held value that decides it
# otherwise. Combinations left out give x.
proc ::harc::verilog::udpRows {cell} {
    set inputs [ports $cell input]
    set output [lindex [dict get $cell nextstate] 0]
    set vectors [list {}]
    foreach pin $inputs {
        set next {}
        foreach vector $vectors {
            foreach level {0 1 x} {
                lappend next [linsert $vector end $level]
            }
        }
        set vectors $next
    }
    set rows {}
    foreach vector $vectors {
        set known {}
        foreach stored {0 1 x} {
            set values [outcomes $cell $inputs $output $vector $stored]
            if {[llength $values] == 1} {
                dict set known $stored [lindex $values 0]
            }
        }
        set results [lsort -unique [dict values $known]]
        if {[dict size $known] == 3 && [llength $results] == 1} {
            lappend rows [list $vector ? [lindex $results 0]]
        } else {
            dict for {stored value} $known {
                lappend rows [list $vector $stored $value]
            }
        }
    }
    return $rows
}

proc ::harc::verilog::udp {cell name} {
    set inputs [ports $cell input]
    set output [lindex [dict get $cell nextstate] 0]
    set lines [list "primitive $name ($output, [join $inputs {, }]);" \
        "    output $output;" "    reg $output;" "    input [join $inputs {, }];" "" \
        "    table" "    // [join $inputs] : $output : $output+"]
    foreach row [udpRows $cell] {
        lassign $row vector stored value
        lappend lines "       [join $vector] : $stored : $value ;"
    }
    lappend lines "    endtable" "endprimitive"
    return [join $lines \n]
}

# Rise and fall delay from each input to the output, in ns, read from the
# cell's tables at the nominal point; where several conditional arcs give
# the same edge, the largest is taken.
proc ::harc::verilog::delays {library name} {
    variable nominal
    if {[::harc::liberty::attribute $library time_unit] ne "1ns"} {
        error "verilog: the Liberty time unit is not 1ns"
    }
    if {[::harc::liberty::attribute $library capacitive_load_unit] ne {1 pf}} {
        error "verilog: the Liberty load unit is not 1 pf"
    }
    set cells [::harc::liberty::children $library cell [list $name]]
    if {[llength $cells] != 1} {
        error "verilog: the Liberty holds [llength $cells] cells $name"
    }
    set found {}
    foreach pin [::harc::liberty::children [lindex $cells 0] pin] {
        foreach timing [::harc::liberty::children $pin timing] {
            set related [::harc::liberty::attribute $timing related_pin]
            foreach {kind edge} {cell_rise rise cell_fall fall} {
                foreach group [::harc::liberty::children $timing $kind] {
                    set value [::harc::liberty::interpolate [::harc::liberty::readTable $library $group] \
                        [dict get $nominal slew] [dict get $nominal load]]
                    set key [list $related [lindex [dict get $pin names] 0] $edge]
                    if {![dict exists $found $key] || $value > [dict get $found $key]} {
                        dict set found $key $value
                    }
                }
            }
        }
    }
    return $found
}

# 1 where the pin rises to move the output by edge, 0 where it falls
proc ::harc::verilog::outputSense {cell pin edge} {
    set wanted [expr {$edge eq "rise"}]
    foreach level {1 0} {
        if {[::harc::walk::outputEdge $cell $pin $level] eq $wanted} {
            return $level
        }
    }
    error "verilog: [dict get $cell name]: no edge of $pin moves the output to $wanted"
}

proc ::harc::verilog::module {cell udpName delays} {
    set name [dict get $cell name]
    set inputs [ports $cell input]
    set outputs [ports $cell output]
    set output [lindex [dict get $cell nextstate] 0]
    set lines [list "`celldefine" "module $name ([join [concat $inputs $outputs] {, }]);"]
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    lappend lines "" "    $udpName state ($output, [join $inputs {, }]);" "" "    specify"
    foreach pin $inputs {
        set pair {}
        foreach edge {rise fall} {
            set key [list $pin $output $edge]
            if {[dict exists $delays $key]} {
                dict set pair $edge [format %.3f [dict get $delays $key]]
            }
        }
        if {[dict size $pair] == 2} {
            lappend lines "        ($pin => $output) = ([dict get $pair rise], [dict get $pair fall]);"
        } elseif {[dict size $pair] == 1} {
            # a pin that moves the output one way only
            set edge [lindex [dict keys $pair] 0]
            set level [expr {$edge eq "rise" ? "1'b1" : "1'b0"}]
            set way [expr {[outputSense $cell $pin $edge] ? "posedge" : "negedge"}]
            lappend lines "        ($way $pin => ($output : $level)) = ([dict get $pair $edge], [dict get $pair $edge]);"
        } else {
            error "verilog: the Liberty of $name has no delay from $pin to $output"
        }
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]
}

# the whole file: cells are descriptions, library the typical Liberty
proc ::harc::verilog::text {cells library header} {
    set parts [list "// $header" "`timescale 1ns/1ps"]
    foreach cell $cells {
        set udpName harc_[dict get $cell name]_state
        lappend parts "" [udp $cell $udpName] "" \
            [module $cell $udpName [delays $library [dict get $cell name]]]
    }
    return "[join $parts \n]\n"
}
