namespace eval ::harc {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# lengths are kept on the kit's 5 nm grid
proc ::harc::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ::harc::fmt {value} {
    set text [format %.3f [snap $value]]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    if {$text eq "-0"} {set text 0}
    return $text
}

proc ::harc::rules_file {} {
    variable root
    return [file join $root rules sg13g2_template.tcl]
}

proc ::harc::load_rules {{path ""}} {
    if {$path eq ""} {set path [rules_file]}
    if {![file readable $path]} {
        error "harc: rules file $path cannot be read"
    }
    uplevel #0 [list source $path]
    foreach name {row_height site_width rail_width m1_pitch m2_track_pitch} {
        if {![info exists ::harc::rules::$name]} {
            error "harc: rules file $path does not set $name"
        }
    }
}

proc ::harc::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a path inside root as the project names it
proc ::harc::relative {root path} {
    set root [file split [file normalize $root]]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] ne $root || [llength $parts] == [llength $root]} {
        return $path
    }
    return [file join {*}[lrange $parts [llength $root] end]]
}
