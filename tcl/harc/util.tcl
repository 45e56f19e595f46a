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

# Records of one kind from a generated result file, each line "kind DICT"
# with every key; comment and blank lines are skipped. hint ends the
# message of a file that cannot be read.
proc ::harc::records {who path kind keys {hint ""}} {
    if {[catch {open $path} channel] || [catch {read $channel} text]} {
        catch {close $channel}
        error "$who: $path cannot be read$hint"
    }
    close $channel
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || [lindex $line 0] ne $kind
                || [catch {dict size [lindex $line 1]}]} {
            error "$who: $path line $number is not a $kind record"
        }
        set record [lindex $line 1]
        foreach key $keys {
            if {![dict exists $record $key]} {
                error "$who: $path line $number has no $key"
            }
        }
        lappend records [list $number $record]
    }
    if {![llength $records]} {
        error "$who: $path holds no $kind record"
    }
    return $records
}
