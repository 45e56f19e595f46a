namespace eval ::harc::liberty {
    variable indent "  "
}

foreach {part command} {kit ::harc::kit::scale} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}

# numbers and text

proc ::harc::liberty::number {value} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
        error "liberty: '$value' is not a finite number"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {set text 0}
    return $text
}

proc ::harc::liberty::series {values} {
    return [join [lmap value $values {number $value}] ", "]
}

proc ::harc::liberty::pad {depth} {
    variable indent
    return [string repeat $indent $depth]
}

# rows of a table against its index, for the writer and the reader alike
proc ::harc::liberty::shape {kind first second rows} {
    if {[llength $second]} {
        set count [llength $first]
        set width [llength $second]
    } else {
        set count 1
        set width [expr {max(1, [llength $first])}]
    }
    if {[llength $rows] != $count} {
        error "liberty: $kind has [llength $rows] rows for [llength $first] entries of index_1"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "liberty: $kind has a row of [llength $row] values where $width are due"
        }
    }
}

# A table group: one row of values for each entry of the first index.
# slews and loads may be empty for a table over one or no axis.
proc ::harc::liberty::table {kind template first second rows depth} {
    set lead [pad $depth]
    set inner [pad [expr {$depth + 1}]]
    set deep [pad [expr {$depth + 2}]]
    shape $kind $first $second $rows
    set lines [list "$lead$kind ($template) \{"]
    if {[llength $first]} {
        lappend lines "${inner}index_1 (\"[series $first]\");"
    }
    if {[llength $second]} {
        lappend lines "${inner}index_2 (\"[series $second]\");"
    }
    if {[llength $rows] == 1} {
        lappend lines "${inner}values (\"[series [lindex $rows 0]]\");"
    } else {
        lappend lines "${inner}values ( \\"
        set last [expr {[llength $rows] - 1}]
        set at 0
        foreach row $rows {
            set end [expr {$at == $last ? " \\" : ", \\"}]
            lappend lines "$deep\"[series $row]\"$end"
            incr at
        }
        lappend lines "$inner);"
    }
    lappend lines "$lead\}"
    return [join $lines \n]
}

# rows are {input levels, next state} with levels L or H and the next
# state L, H or N; the current state of the node is never needed
proc ::harc::liberty::statetable {inputs node rows depth} {
    set lead [pad $depth]
    set inner [pad [expr {$depth + 1}]]
    if {![llength $rows]} {
        error "liberty: statetable of $node has no rows"
    }
    set lines {}
    foreach row $rows {
        lassign $row levels next
        if {[llength $levels] != [llength $inputs]} {
            error "liberty: statetable row '$row' does not give every input of $inputs"
        }
        foreach level $levels {
            if {$level ni {L H -}} {
                error "liberty: statetable row '$row' has the input level '$level'"
            }
        }
        if {$next ni {L H N}} {
            error "liberty: statetable row '$row' has the next state '$next'"
        }
        lappend lines "[join $levels] : - : $next"
    }
    set width [string length "${inner}table : \""]
    set text "${inner}table : \"[join $lines " ,\\\n[string repeat " " $width]"]\";"
    return [join [list "${lead}statetable (\"[join $inputs]\", \"$node\") \{" $text "$lead\}"] \n]
}

# area from the SIZE line of a LEF macro
proc ::harc::liberty::area {path name} {
    if {[catch {open $path} channel]} {
        error "liberty: cannot read the LEF $path"
    }
    set text [::read $channel]
    close $channel
    if {![regexp "MACRO\\s+$name\\M(.*?)\\mEND\\s+$name\\M" $text -> body]} {
        error "liberty: $path has no macro $name"
    }
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        error "liberty: macro $name in $path has no SIZE"
    }
    return [expr {$width * $height}]
}

# writer

# conventions holds the kit's units, thresholds, slew derate and index
# (harc::kit::conventions); condition holds the corner's process,
# voltage and temperature; cells are harc::characterise cell data, each
# with its area.
proc ::harc::liberty::library {name condition conventions cells header} {
    set vdd [dict get $condition vdd]
    set lines [list "/* $header */" "library ($name) \{"]
    set one [pad 1]
    lappend lines "${one}comment : \"HARC C-element library at [dict get $condition name]\";" \
        "${one}delay_model : table_lookup;" \
        "${one}capacitive_load_unit ([join [dict get $conventions capacitive_load_unit] ,]);"
    foreach key {current_unit leakage_power_unit pulling_resistance_unit time_unit voltage_unit} {
        lappend lines "${one}$key : \"[dict get $conventions $key]\";"
    }
    foreach key {
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    } {
        lappend lines "${one}$key : [dict get $conventions $key];"
    }
    lappend lines "${one}nom_process : 1;" \
        "${one}nom_temperature : [number [dict get $condition temp]];" \
        "${one}nom_voltage : [number $vdd];" \
        "${one}voltage_map (VDD, [number $vdd]);" \
        "${one}voltage_map (VSS, 0);" \
        "${one}operating_conditions ([dict get $condition name]) \{" \
        "[pad 2]process : 1;" \
        "[pad 2]temperature : [number [dict get $condition temp]];" \
        "[pad 2]voltage : [number $vdd];" \
        "$one\}" \
        "${one}default_operating_conditions : [dict get $condition name];"

    # templates
    set delay [dict get $conventions delay]
    set power [dict get $conventions power]
    set passive [dict get $conventions passive]
    set templates [list [dict get $delay template] [list lu_table_template \
        input_net_transition total_output_net_capacitance [dict get $delay slews] [dict get $delay loads]]]
    foreach cell $cells {
        foreach arc [dict get $cell arcs] {
            set size [templateName $delay $arc]
            if {![dict exists $templates $size]} {
                dict set templates $size [list lu_table_template input_net_transition \
                    total_output_net_capacitance [dict get $arc slews] [dict get $arc loads]]
            }
        }
    }
    dict set templates [dict get $power template] [list power_lut_template \
        input_transition_time total_output_net_capacitance [dict get $power slews] [dict get $power loads]]
    dict set templates [dict get $passive template] [list power_lut_template \
        input_transition_time "" [dict get $passive slews] {}]
    dict for {template entry} $templates {
        lassign $entry kind first second slews loads
        lappend lines "${one}$kind ($template) \{" "[pad 2]variable_1 : $first;"
        if {$second ne ""} {
            lappend lines "[pad 2]variable_2 : $second;"
        }
        lappend lines "[pad 2]index_1 (\"[series $slews]\");"
        if {$second ne ""} {
            lappend lines "[pad 2]index_2 (\"[series $loads]\");"
        }
        lappend lines "$one\}"
    }

    foreach cell $cells {
        lappend lines [cell $cell $conventions]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc ::harc::liberty::templateName {delay arc} {
    if {[dict get $arc slews] eq [dict get $delay slews] && [dict get $arc loads] eq [dict get $delay loads]} {
        return [dict get $delay template]
    }
    return "harc_delay_[llength [dict get $arc slews]]x[llength [dict get $arc loads]]"
}

proc ::harc::liberty::levelName {name level} {
    return [expr {$level ? $name : "!$name"}]
}

proc ::harc::liberty::cell {cell conventions} {
    set name [dict get $cell name]
    set output [dict get $cell output]
    set inputs [dict get $cell inputs]
    set node I$output
    set delay [dict get $conventions delay]
    set power [dict get $conventions power]
    set passive [dict get $conventions passive]
    set leakageUnit [::harc::kit::scale [dict get $conventions leakage_power_unit]]
    set two [pad 2]
    set three [pad 3]
    set lines [list "[pad 1]cell ($name) \{" "${two}area : [number [dict get $cell area]];"]

    # leakage
    set values {}
    set states {}
    foreach state [dict get $cell leakage] {
        lassign $state vector stored watts
        set terms [lmap pin $inputs level $vector {levelName $pin $level}]
        lappend terms [levelName $output $stored]
        lappend states [list [join $terms &] [expr {$watts / $leakageUnit}]]
        lappend values [expr {$watts / $leakageUnit}]
    }
    lappend lines "${two}cell_leakage_power : [number [::tcl::mathop::/ [::tcl::mathop::+ {*}$values] [llength $values]]];"
    foreach state $states {
        lassign $state when value
        lappend lines "${two}leakage_power () \{" "${three}value : [number $value];" \
            "${three}when : \"$when\";" "$two\}"
    }

    # supplies and state
    lappend lines "${two}pg_pin (VDD) \{" "${three}pg_type : primary_power;" \
        "${three}voltage_name : VDD;" "$two\}" \
        "${two}pg_pin (VSS) \{" "${three}pg_type : primary_ground;" \
        "${three}voltage_name : VSS;" "$two\}" \
        [statetable $inputs $node [dict get $cell statetable] 2] \
        "${two}pin ($node) \{" "${three}direction : internal;" \
        "${three}internal_node : \"$node\";" "$two\}"

    # inputs
    set maximum [lindex [dict get $delay slews] end]
    foreach pin $inputs {
        set item [dict get $cell pins $pin]
        lappend lines "${two}pin ($pin) \{" "${three}direction : input;" \
            "${three}related_ground_pin : VSS;" "${three}related_power_pin : VDD;" \
            "${three}max_transition : [number $maximum];" \
            "${three}capacitance : [number [dict get $item capacitance]];" \
            "${three}rise_capacitance : [number [dict get $item rise]];" \
            "${three}fall_capacitance : [number [dict get $item fall]];"
        foreach hidden [dict get $item hidden] {
            set kind [expr {[dict get $hidden edge] ? "rise_power" : "fall_power"}]
            lappend lines "${three}internal_power () \{"
            if {[dict get $hidden when] ne "1"} {
                lappend lines "[pad 4]when : \"[dict get $hidden when]\";"
            }
            lappend lines [table $kind [dict get $passive template] [dict get $passive slews] {} \
                [list [dict get $hidden values]] 4] "$three\}"
        }
        lappend lines "$two\}"
    }

    # output
    lappend lines "${two}pin ($output) \{" "${three}direction : output;" \
        "${three}function : \"$node\";" \
        "${three}related_ground_pin : VSS;" "${three}related_power_pin : VDD;" \
        "${three}min_capacitance : [number [lindex [dict get $delay loads] 0]];" \
        "${three}max_capacitance : [number [lindex [dict get $delay loads] end]];"
    foreach arc [dict get $cell arcs] {
        set word [expr {[dict get $arc edge] ? "rise" : "fall"}]
        set template [templateName $delay $arc]
        lappend lines "${three}timing () \{" "[pad 4]related_pin : \"[dict get $arc pin]\";" \
            "[pad 4]timing_sense : [dict get $arc sense];" "[pad 4]timing_type : [dict get $arc type];"
        if {[dict get $arc when] ne "1"} {
            lappend lines "[pad 4]when : \"[dict get $arc when]\";"
        }
        lappend lines [table cell_$word $template [dict get $arc slews] [dict get $arc loads] [dict get $arc delay] 4] \
            [table ${word}_transition $template [dict get $arc slews] [dict get $arc loads] [dict get $arc slew] 4] \
            "$three\}"
    }
    foreach arc [dict get $cell arcs] {
        set word [expr {[dict get $arc edge] ? "rise" : "fall"}]
        lappend lines "${three}internal_power () \{" "[pad 4]related_pin : \"[dict get $arc pin]\";"
        if {[dict get $arc when] ne "1"} {
            lappend lines "[pad 4]when : \"[dict get $arc when]\";"
        }
        lappend lines [table ${word}_power [dict get $power template] [dict get $power slews] \
            [dict get $power loads] [dict get $arc energy] 4] "$three\}"
    }
    lappend lines "$two\}" "[pad 1]\}"
    return [join $lines \n]
}

# reader

# Groups come back as dicts with kind, names, attributes (a list of name
# and value pairs, in order, with complex attributes as lists of their
# arguments) and groups.
proc ::harc::liberty::read {path} {
    if {[catch {open $path} channel]} {
        error "liberty: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc ::harc::liberty::parse {text {source Liberty}} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+} $text]
    set position 0
    set groups [body $tokens position $source]
    if {$position < [llength $tokens]} {
        error "liberty: $source has a stray '[lindex $tokens $position]'"
    }
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] kind] ne "library"} {
        error "liberty: $source does not hold one library group"
    }
    return [lindex $groups 0]
}

proc ::harc::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::harc::liberty::expect {tokens positionName wanted source} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token ne $wanted} {
        set found [expr {$position < [llength $tokens] ? "'$token'" : "the end"}]
        error "liberty: $source: expected '$wanted' at token $position, found $found"
    }
    incr position
}

# statements up to a closing brace or the end; groups only at the top
proc ::harc::liberty::body {tokens positionName source {into ""}} {
    upvar 1 $positionName position
    set attributes {}
    set groups {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        if {[regexp {^[(){};:,]$} $name]} {
            error "liberty: $source: expected a name at token $position, found '$name'"
        }
        incr position
        set token [lindex $tokens $position]
        if {$token eq ":"} {
            incr position
            set value {}
            while {$position < [llength $tokens] && [lindex $tokens $position] ni {; \}}} {
                lappend value [unquote [lindex $tokens $position]]
                incr position
            }
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            if {![llength $value]} {
                error "liberty: $source: attribute $name has no value"
            }
            lappend attributes $name [join $value " "]
        } elseif {$token eq "("} {
            incr position
            set arguments {}
            while {$position < [llength $tokens] && [lindex $tokens $position] ne ")"} {
                set word [lindex $tokens $position]
                if {$word ne ","} {
                    lappend arguments [unquote $word]
                }
                incr position
            }
            expect $tokens position ")" $source
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                set inner [body $tokens position $source group]
                expect $tokens position "\}" $source
                lappend groups [dict create kind $name names $arguments \
                    attributes [lindex $inner 0] groups [lindex $inner 1]]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend attributes $name $arguments
            }
        } else {
            set found [expr {$position < [llength $tokens] ? "'$token'" : "the end"}]
            error "liberty: $source: $name is followed by $found, not ':' or '('"
        }
    }
    if {$into eq ""} {
        return $groups
    }
    return [list $attributes $groups]
}

proc ::harc::liberty::attribute {group name {default ""}} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    if {$default ne ""} {
        return $default
    }
    error "liberty: [dict get $group kind] [join [dict get $group names]] has no $name"
}

proc ::harc::liberty::children {group kind {names ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind && ($names eq "" || [dict get $child names] eq $names)} {
            lappend found $child
        }
    }
    return $found
}

# A table group as {slews loads rows}, its index from the group itself or
# its template, with every value checked to be a number.
proc ::harc::liberty::readTable {library group} {
    set template [lindex [dict get $group names] 0]
    set owner ""
    foreach kind {lu_table_template power_lut_template} {
        foreach candidate [children $library $kind [list $template]] {
            set owner $candidate
        }
    }
    set axes {}
    foreach at {1 2} {
        set index [attribute $group index_$at -]
        if {$index eq "-" && $owner ne ""} {
            set index [attribute $owner index_$at -]
        }
        if {$index eq "-"} {
            set index ""
        }
        set values [split [string map {" " ""} [join $index ,]] ,]
        set values [lmap value $values {expr {$value eq "" ? [continue] : $value}}]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "liberty: index_$at of [dict get $group kind] holds '$value'"
            }
        }
        lappend axes $values
    }
    lassign $axes slews loads
    set rows {}
    foreach row [attribute $group values] {
        set values [lmap value [split [string map {" " ""} $row] ,] {expr {$value eq "" ? [continue] : $value}}]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "liberty: values of [dict get $group kind] hold '$value'"
            }
        }
        lappend rows $values
    }
    shape [dict get $group kind] $slews $loads $rows
    return [list $slews $loads $rows]
}

# Value of a table at a point, straight-line along each axis between the
# entries either side. A point outside an index is refused.
proc ::harc::liberty::interpolate {table slew load} {
    lassign $table slews loads rows
    set weights {}
    foreach index [list $slews $loads] point [list $slew $load] name {slew load} {
        if {[llength $index] < 2} {
            lappend weights [list 0 0 0.0]
            continue
        }
        if {$point < [lindex $index 0] || $point > [lindex $index end]} {
            error "liberty: $name $point lies outside the index [lindex $index 0] to [lindex $index end]"
        }
        set low 0
        while {$low < [llength $index] - 2 && $point > [lindex $index $low+1]} {
            incr low
        }
        set a [lindex $index $low]
        set b [lindex $index $low+1]
        lappend weights [list $low [expr {$low + 1}] [expr {double($point - $a) / ($b - $a)}]]
    }
    lassign [lindex $weights 0] r0 r1 u
    lassign [lindex $weights 1] c0 c1 v
    set q00 [lindex $rows $r0 $c0]
    set q01 [lindex $rows $r0 $c1]
    set q10 [lindex $rows $r1 $c0]
    set q11 [lindex $rows $r1 $c1]
    return [expr {(1 - $u) * ((1 - $v) * $q00 + $v * $q01) + $u * ((1 - $v) * $q10 + $v * $q11)}]
}

# comparison of two characterisations

# Every timing and power table of a library, as a dict keyed by cell, pin,
# the group's related pin, when and timing type, and the table's name.
# Each value is {quantity slews loads rows}, quantity time or energy.
proc ::harc::liberty::tables {library} {
    set found [dict create]
    foreach cell [children $library cell] {
        foreach pin [children $cell pin] {
            set where [list [dict get $cell names] [dict get $pin names]]
            foreach kind {timing internal_power} quantity {time energy} {
                foreach group [children $pin $kind] {
                    set identity [lmap name {related_pin when timing_type} {attribute $group $name -}]
                    foreach table [dict get $group groups] {
                        set key [concat $where [list $kind $identity [dict get $table kind]]]
                        if {[dict exists $found $key]} {
                            error "liberty: two tables $key"
                        }
                        dict set found $key [list $quantity {*}[readTable $library $table]]
                    }
                }
            }
        }
    }
    return $found
}

# the values of a table of tables, as a dict of {slew load} and value;
# a table over one axis has an empty load
proc ::harc::liberty::points {table} {
    lassign $table quantity slews loads rows
    set found [dict create]
    if {![llength $loads]} {
        foreach slew $slews value [lindex $rows 0] {
            dict set found [list [expr {double($slew)}] ""] $value
        }
        return $found
    }
    foreach slew $slews row $rows {
        foreach load $loads value $row {
            dict set found [list [expr {double($slew)}] [expr {double($load)}]] $value
        }
    }
    return $found
}

# Compares the candidate's tables with the reference's at every point that
# both hold. A time passes within share of the reference value or floor
# (in seconds), whichever is more, and an energy within share. The result
# holds the points outside, each as {key slew load reference candidate},
# the largest difference of each quantity, absolute in the library's units
# and relative, with its point, and the tables and points that only one
# library holds.
proc ::harc::liberty::compare {reference candidate share floor} {
    set floor [expr {$floor / [::harc::kit::scale [attribute $reference time_unit]]}]
    set old [tables $reference]
    set new [tables $candidate]
    set outside {}
    set largest {}
    set unmatched {}
    dict for {key table} $old {
        if {![dict exists $new $key]} {
            lappend unmatched [list $key "only in the reference"]
            continue
        }
        set quantity [lindex $table 0]
        set theirs [points [dict get $new $key]]
        dict for {at value} [points $table] {
            lassign $at slew load
            if {![dict exists $theirs $at]} {
                lappend unmatched [list $key "slew $slew load $load only in the reference"]
                continue
            }
            set other [dict get $theirs $at]
            set difference [expr {abs($other - $value)}]
            set relative [expr {$value == 0 ? ($difference == 0 ? 0.0 : Inf) : $difference / abs($value)}]
            set allowed [expr {$share * abs($value)}]
            if {$quantity eq "time"} {
                set allowed [expr {max($allowed, $floor)}]
            }
            set point [list $key $slew $load $value $other]
            if {$difference > $allowed} {
                lappend outside $point
            }
            foreach measure {absolute relative} amount [list $difference $relative] {
                if {![dict exists $largest $quantity $measure]
                        || $amount > [lindex [dict get $largest $quantity $measure] 0]} {
                    dict set largest $quantity $measure [list $amount $point]
                }
            }
        }
        dict for {at value} $theirs {
            if {![dict exists [points $table] $at]} {
                lappend unmatched [list $key "slew [lindex $at 0] load [lindex $at 1] only in the candidate"]
            }
        }
    }
    dict for {key table} $new {
        if {![dict exists $old $key]} {
            lappend unmatched [list $key "only in the candidate"]
        }
    }
    if {![dict size $largest]} {
        error "liberty: the two libraries have no table in common"
    }
    return [dict create outside $outside largest $largest unmatched $unmatched]
}
