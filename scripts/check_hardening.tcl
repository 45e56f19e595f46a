# Magic mangles extra words on its command line, so the cells come from
# HARC_CELLS (or HARC_CELL), and tests move the inputs and the report with
# HARC_HARDENING_LAYOUTS, HARC_HARDENING_CELLS and HARC_HARDENING_OUT.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc util.tcl]
source [file join $root tcl harc describe.tcl]
source [file join $root tcl harc checker.tcl]

proc fail {message} {
    puts stderr "check_hardening: $message"
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

if {[catch {
    ::harc::load_rules
    ::harc::checker::check_limits
} message]} {
    fail $message
}

set cells [setting HARC_CELLS [setting HARC_CELL ""]]
if {![llength $cells]} {
    fail "no cells given; set HARC_CELLS"
}
set layouts [file normalize [setting HARC_HARDENING_LAYOUTS [file join $root build mag]]]
set descriptions [file normalize [setting HARC_HARDENING_CELLS [file join $root cells]]]
set out [file normalize [setting HARC_HARDENING_OUT [file join $root build hardening rules.txt]]]
set work [file join [file dirname $out] selections]
file mkdir $work

# nm in one lambda, which the magscale line of each saved file refers to
set saved_units [units]
units lambda
box 0 0 1um 1um
set lambda [expr {1000.0 / [lindex [box values] 2]}]
units {*}$saved_units
if {abs($lambda - round($lambda)) > 1e-9} {
    fail "a lambda of $lambda nm is not a whole number of nm"
}
set lambda [expr {round($lambda)}]

# The selection of a net spreads from its label on the label's own layer,
# and is saved to a file that the checker reads.
proc net_selection {cell net} {
    global work lambda
    set layer [goto $net]
    if {$layer eq ""} {
        error "net $net has no label in the layout"
    }
    select clear
    select net $layer
    set path [file join $work $cell.$net]
    file delete $path.mag
    select save $path
    select clear
    return [::harc::checker::read_mag $path.mag $lambda]
}

proc whole_layout {cell} {
    global work lambda
    select top cell
    box {*}[lmap value [select bbox] {string cat $value um}]
    select clear
    select area
    set path [file join $work $cell.layout]
    file delete $path.mag
    select save $path
    select clear
    return [::harc::checker::read_mag $path.mag $lambda]
}

proc measure_cell {cell} {
    global layouts descriptions lambda
    set description [::harc::describe::load [file join $descriptions $cell.tcl]]
    if {[dict get $description name] ne $cell} {
        error "the description in $cell.tcl names cell [dict get $description name]"
    }
    lassign [dict get $description storage] node complement

    set mag [file join $layouts $cell.mag]
    if {![file readable $mag]} {
        error "no layout at $mag; run make layout first"
    }

    # Magic stops reading at a garbled line and keeps what it has, so the
    # file is read in full here first
    ::harc::checker::read_mag $mag $lambda
    load [file rootname $mag]

    set layout [whole_layout $cell]
    set selections {}
    foreach net [list $node $complement] {
        dict set selections $net [net_selection $cell $net]
    }
    return [::harc::checker::measure $cell $node $complement $selections $layout]
}

set rows {}
foreach cell $cells {
    if {[catch {measure_cell $cell} result]} {
        puts stderr "check_hardening: $cell: $result"
        lappend rows {*}[::harc::checker::failure_rows $cell $result]
    } else {
        lappend rows {*}$result
    }
}

# paths inside the project are shown from its root
proc shown {path} {
    global root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

set header [list \
    "hardening rules, written by scripts/check_hardening.tcl in Magic" \
    "layouts from [shown $layouts], storage nets from the descriptions in [shown $descriptions]" \
    "limits from rules/sg13g2_template.tcl; distances are Activ edge to edge in um" \
    "a drain region is given by its type and its bounding box (x1 y1 x2 y2)"]
set text [::harc::checker::report $rows $header]
file mkdir [file dirname $out]
set channel [open $out w]
puts -nonewline $channel $text
close $channel
puts -nonewline $text

if {[::harc::checker::failed $rows]} {
    puts stderr "check_hardening: a rule fails or cannot be measured; see $out"
    exit 1
}
quit -noprompt
