namespace eval ::harc::netlist {}

proc ::harc::netlist::length {value} {
    set nanometres [expr {round($value * 1000.0)}]
    if {$nanometres % 1000 == 0} {
        return "[expr {$nanometres / 1000}]u"
    }
    return "${nanometres}n"
}

proc ::harc::netlist::pininfo {kind} {
    return [dict get {input I output O power B ground B} $kind]
}

# style spice gives X lines for the kit's model subcircuits, cdl gives M lines
proc ::harc::netlist::text {cell style} {
    set name [dict get $cell name]
    set ports [dict keys [dict get $cell ports]]
    set source [file tail [dict get $cell source]]
    if {$style eq "spice"} {
        set lines [list "* $name schematic, written by tcl/harc/netlist.tcl from cells/$source" \
            ".subckt $name $ports"]
        set prefix X
    } elseif {$style eq "cdl"} {
        set pins {}
        dict for {port kind} [dict get $cell ports] {
            lappend pins "$port:[pininfo $kind]"
        }
        set lines [list "* $name schematic, written by tcl/harc/netlist.tcl from cells/$source" \
            ".SUBCKT $name $ports" "*.PININFO $pins"]
        set prefix M
    } else {
        error "harc: netlist style '$style' is not spice or cdl"
    }
    foreach device [dict get $cell order] {
        set item [dict get $cell devices $device]
        set nets [list [dict get $item drain] [dict get $item gate] \
            [dict get $item source] [dict get $item body]]
        lappend lines [format "%s%s %s %s w=%s l=%s ng=1 m=1" $prefix $device \
            [join $nets] [dict get $item model] \
            [length [dict get $item w]] [length [dict get $item l]]]
    }
    lappend lines [expr {$style eq "spice" ? ".ends" : ".ENDS"}]
    return "[join $lines \n]\n"
}

proc ::harc::netlist::write {cell directory} {
    file mkdir $directory
    set written {}
    foreach {style extension} {spice spice cdl cdl} {
        set path [file join $directory [dict get $cell name].$extension]
        set channel [open $path w]
        puts -nonewline $channel [text $cell $style]
        close $channel
        lappend written $path
    }
    return $written
}
