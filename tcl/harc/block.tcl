namespace eval ::harc::block {}

if {[info commands ::harc::spice::subcircuits] eq ""} {
    source [file join [file dirname [info script]] spice.tcl]
}

# Subcircuit name as written -> {ports PORTS devices COUNT cards CARDS},
# each card a list of words. Every card but a capacitor counts as a
# device, so that a cell holding only a diode is not taken for fill.
proc ::harc::block::subcircuits {text {what text}} {
    set found {}
    dict for {key circuit} [::harc::spice::subcircuits -text $text $what] {
        set cards [lmap card [dict get $circuit cards] {lindex $card 1}]
        set devices 0
        foreach words $cards {
            if {![string match -nocase c* [lindex $words 0]]} {incr devices}
        }
        dict set found [dict get $circuit name] [dict create ports [dict get $circuit ports] \
            devices $devices cards $cards]
    }
    return $found
}

# port order of every subcircuit in the given SPICE files
proc ::harc::block::port_orders {paths} {
    set orders {}
    foreach path $paths {
        dict for {key circuit} [::harc::spice::subcircuits $path] {
            dict set orders [dict get $circuit name] [dict get $circuit ports]
        }
    }
    return $orders
}

proc ::harc::block::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {![regexp {^([0-9.eE+-]+)([fpnua]?)$} $text -> number unit] || ![string is double -strict $number]} {
        error "unreadable capacitance \"$text\""
    }
    if {$unit eq ""} {return $number}
    return [expr {$number * [dict get $scale $unit]}]
}

# The block as Magic extracted it, with its cells called by their own
# port order so that sign-off can supply each cell's netlist. Magic
# gives a cell extra ports where block wiring couples to nodes inside
# it; those nodes do not exist outside the cell, so their ends of the
# coupling capacitors go to ground. Cells with no devices are fill.
proc ::harc::block::netlist {text top ports orders {what text}} {
    set circuits [subcircuits $text $what]
    if {![dict exists $circuits $top]} {error "no subcircuit $top in the extraction"}
    set block [dict get $circuits $top]
    if {[lsort [dict get $block ports]] ne [lsort $ports]} {
        error "ports of $top differ: extracted [lsort [dict get $block ports]], expected [lsort $ports]"
    }

    set instances {}
    set capacitors {}
    set fill 0
    set inside {}
    set uses {}
    set kept [dict create]
    foreach port $ports {dict set kept $port 1}
    foreach words [dict get $block cards] {
        set kind [string toupper [string index [lindex $words 0] 0]]
        switch $kind {
            X {
                set cell [lindex $words end]
                set nodes [lrange $words 1 end-1]
                if {![dict exists $circuits $cell]} {error "cell $cell of [lindex $words 0] is not in the extraction"}
                set magic_ports [dict get $circuits $cell ports]
                if {[llength $nodes] != [llength $magic_ports]} {
                    error "[lindex $words 0] has [llength $nodes] nodes for the [llength $magic_ports] ports of $cell"
                }
                if {[dict get $circuits $cell devices] == 0} {
                    incr fill
                    continue
                }
                if {![dict exists $orders $cell]} {error "no netlist gives the port order of $cell"}
                set connection [dict create]
                foreach port $magic_ports node $nodes {
                    dict set connection $port $node
                    dict lappend uses $node "[lindex $words 0]/$port"
                    if {$port ni [dict get $orders $cell]} {lappend inside $node}
                }
                set ordered {}
                foreach port [dict get $orders $cell] {
                    if {![dict exists $connection $port]} {
                        error "[lindex $words 0]: port $port of $cell was not extracted"
                    }
                    lappend ordered [dict get $connection $port]
                    dict set kept [dict get $connection $port] 1
                }
                lappend instances [list [lindex $words 0] $ordered $cell]
            }
            C {
                if {[llength $words] != 4} {error "unreadable capacitor: [join $words]"}
                lappend capacitors [lrange $words 1 3]
            }
            default {
                error "unexpected card in $top: [join $words]"
            }
        }
    }

    # A node inside a cell that reaches a kept node or another cell is a
    # connection that the cell's own netlist cannot make, so it is an
    # error rather than a node to ground.
    foreach node [lsort -unique $inside] {
        if {[dict exists $kept $node] || [llength [dict get $uses $node]] > 1} {
            error "node $node inside a cell is joined outside it: [join [dict get $uses $node] {, }]"
        }
    }

    set lines {}
    set grounded 0.0
    set dropped 0.0
    set total 0.0
    set count 0
    foreach capacitor $capacitors {
        lassign $capacitor first second text
        set farads [value $text]
        if {$farads == 0} continue
        set total [expr {$total + $farads}]
        set ends {}
        foreach node [list $first $second] {
            if {[dict exists $kept $node]} {lappend ends $node} else {lappend ends 0}
        }
        if {[lindex $ends 0] eq "0" && [lindex $ends 1] eq "0"} {
            set dropped [expr {$dropped + $farads}]
            continue
        }
        if {$ends ne [list $first $second]} {
            set grounded [expr {$grounded + $farads}]
        }
        lappend lines "C[incr count] [join $ends] $text"
    }
    return [dict create instances $instances capacitors $lines fill $fill \
        total_ff [expr {$total * 1e15}] grounded_ff [expr {$grounded * 1e15}] \
        dropped_ff [expr {$dropped * 1e15}] ports $ports]
}

proc ::harc::block::write_netlist {path top extracted header} {
    set lines [list "* $header"]
    lappend lines [format "* %d fill cells dropped; wiring %.3f fF, of which %.3f fF coupled to nodes inside cells and is grounded there, and %.3f fF with no end outside cells is dropped" \
        [dict get $extracted fill] [dict get $extracted total_ff] [dict get $extracted grounded_ff] [dict get $extracted dropped_ff]]
    lappend lines ".subckt $top [join [dict get $extracted ports]]"
    foreach instance [dict get $extracted instances] {
        lassign $instance name nodes cell
        lappend lines "$name [join $nodes] $cell"
    }
    lappend lines {*}[dict get $extracted capacitors] ".ends $top"
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# port order of a module in structural Verilog
proc ::harc::block::verilog_ports {text module} {
    if {![regexp "module\\s+$module\\s*\\((\[^)\]*)\\)" $text -> list]} {
        error "no module $module"
    }
    return [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $list]
}
