# Magic mangles extra words on its command line, so inputs are overridden
# through HARC_TEMPLATE_LEF, HARC_TEMPLATE_TECH_LEF, HARC_TEMPLATE_GDS,
# HARC_TEMPLATE_TRACKS and HARC_TEMPLATE_OUT.

namespace eval ::harc::template {
    variable cells {sg13g2_inv_1 sg13g2_tiehi}
    variable end_marker "# end of generated part"
    variable script_path [file normalize [info script]]

    # output order of the generated variables
    variable names {
        row_height site_name site_width rail_layer rail_width
        m1_pitch m2_pitch m1_track_pitch m2_track_pitch
        nwell_y nwell_overhang psd_y psd_overhang
        subtie_activ_y subtie_psd_y welltie_activ_y
        tie_contact_size tie_contact_pitch tie_contact_offset
    }
}

# failures

proc ::harc::template::fail {file message} {
    return -code error -errorcode {HARC TEMPLATE} "$file: $message"
}

# numbers

proc ::harc::template::to_nm {file what value} {
    if {![string is double -strict $value]} {
        fail $file "$what: '$value' is not a number"
    }
    set scaled [expr {$value * 1000.0}]
    set nm [expr {round($scaled)}]
    if {abs($scaled - $nm) > 1e-6} {
        fail $file "$what: $value is off the 0.001 um grid"
    }
    return $nm
}

# Two decimals unless the value needs the third, matching the hand-written
# style of the rules file (3.60, not 3.6).
proc ::harc::template::um {nm} {
    if {$nm % 10 == 0} {
        return [format %.2f [expr {$nm / 1000.0}]]
    }
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc ::harc::template::um_pair {pair} {
    return "[um [lindex $pair 0]] [um [lindex $pair 1]]"
}

# input files

proc ::harc::template::input_path {variable default} {
    global env
    if {[info exists env($variable)] && $env($variable) ne ""} {
        return $env($variable)
    }
    return $default
}

proc ::harc::template::check_file {path what} {
    if {![file exists $path]} {
        fail $path "$what not found"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail $path "$what is not a readable file"
    }
}

proc ::harc::template::read_text {path what} {
    check_file $path $what
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# LEF tokens

# Splits LEF text into tokens, with ';' as a token of its own, and keeps
# the line number of every token for messages.
proc ::harc::template::lef_tokens {text} {
    set tokens {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line {} line
        regsub -all {;} $line { ; } line
        foreach token [regexp -all -inline {\S+} $line] {
            lappend tokens $token
            lappend lines $number
        }
    }
    return [list $tokens $lines]
}

# Index of the block opener KEYWORD NAME (not followed by ';') and of its
# END NAME, or an empty list when the block is absent.
proc ::harc::template::lef_block {file lex keyword name} {
    lassign $lex tokens lines
    set count [llength $tokens]
    set found {}
    for {set index 0} {$index < $count - 1} {incr index} {
        if {[lindex $tokens $index] eq $keyword
                && [lindex $tokens $index+1] eq $name
                && [lindex $tokens $index+2] ne ";"} {
            lappend found $index
        }
    }
    if {[llength $found] == 0} {
        return {}
    }
    if {[llength $found] > 1} {
        set where [lmap index $found {lindex $lines $index}]
        fail $file "$keyword $name is defined [llength $found] times (lines [join $where {, }])"
    }
    set start [lindex $found 0]
    for {set index [expr {$start + 2}]} {$index < $count - 1} {incr index} {
        set token [lindex $tokens $index]
        if {$token eq "END" && [lindex $tokens $index+1] eq $name} {
            return [list [expr {$start + 2}] $index]
        }
        if {$token eq $keyword && [lindex $tokens $index+1] ne ";"
                && [lindex $tokens $index+2] ne ";"} {
            break
        }
    }
    fail $file "$keyword $name at line [lindex $lines $start] has no END $name"
}

# Statements of a block body, each as {line token...}, with nested
# PIN/PORT/OBS blocks returned as {line BLOCK kind name statements}.
proc ::harc::template::lef_statements {file lex first last context} {
    lassign $lex tokens lines
    set statements {}
    set index $first
    while {$index < $last} {
        set token [lindex $tokens $index]
        set line [lindex $lines $index]
        switch -- $token {
            PIN {
                set name [lindex $tokens $index+1]
                set end {}
                for {set scan [expr {$index + 2}]} {$scan < $last} {incr scan} {
                    if {[lindex $tokens $scan] eq "END"
                            && [lindex $tokens $scan+1] eq $name} {
                        set end $scan
                        break
                    }
                }
                if {$end eq ""} {
                    fail $file "$context: PIN $name at line $line has no END $name"
                }
                set body [lef_statements $file $lex [expr {$index + 2}] $end "$context PIN $name"]
                lappend statements [list $line BLOCK PIN $name $body]
                set index [expr {$end + 2}]
            }
            PORT - OBS {
                set end [lsearch -start $index -exact [lrange $tokens 0 $last-1] END]
                if {$end < 0} {
                    fail $file "$context: $token at line $line has no END"
                }
                set body [lef_statements $file $lex [expr {$index + 1}] $end "$context $token"]
                lappend statements [list $line BLOCK $token {} $body]
                set index [expr {$end + 1}]
            }
            default {
                set statement [list $line]
                while {$index < $last && [lindex $tokens $index] ne ";"} {
                    set word [lindex $tokens $index]
                    if {$word in {END PIN PORT OBS MACRO}} {
                        fail $file "$context: statement at line $line is not closed with ';' before $word at line [lindex $lines $index]"
                    }
                    lappend statement $word
                    incr index
                }
                if {$index >= $last} {
                    fail $file "$context: statement at line $line is not closed with ';'"
                }
                lappend statements $statement
                incr index
            }
        }
    }
    return $statements
}

# Words of the single statement KEYWORD in a statement list.
proc ::harc::template::lef_value {file statements keyword context} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 1] eq $keyword} {
            lappend found $statement
        }
    }
    if {[llength $found] == 0} {
        fail $file "$context has no $keyword"
    }
    if {[llength $found] > 1} {
        fail $file "$context has $keyword [llength $found] times"
    }
    return [lrange [lindex $found 0] 2 end]
}

proc ::harc::template::lef_size {file statements context} {
    set words [lef_value $file $statements SIZE $context]
    if {[llength $words] != 3 || [lindex $words 1] ne "BY"} {
        fail $file "$context: SIZE is not 'width BY height': '[join $words]'"
    }
    return [list [to_nm $file "$context SIZE width" [lindex $words 0]] \
        [to_nm $file "$context SIZE height" [lindex $words 2]]]
}

# cell LEF

# Full-width rectangle of the pin with the given USE, as
# {pin layer y1 y2} with y in nm.
proc ::harc::template::rail {file statements use width context} {
    set pins {}
    foreach statement $statements {
        lassign $statement line kind block name body
        if {$kind ne "BLOCK" || $block ne "PIN"} {
            continue
        }
        foreach item $body {
            if {[lindex $item 1] eq "USE" && [lindex $item 2] eq $use} {
                lappend pins [list $name $body]
            }
        }
    }
    if {[llength $pins] != 1} {
        fail $file "$context has [llength $pins] pins with USE $use, expected 1"
    }
    lassign [lindex $pins 0] pin body

    set rails {}
    foreach item $body {
        lassign $item line kind block name port
        if {$kind ne "BLOCK" || $block ne "PORT"} {
            continue
        }
        set layer {}
        foreach shape $port {
            set words [lrange $shape 2 end]
            switch -- [lindex $shape 1] {
                LAYER {
                    set layer [lindex $words 0]
                }
                RECT {
                    if {[lindex $words 0] eq "MASK"} {
                        set words [lrange $words 2 end]
                    }
                    set what "$context PIN $pin RECT at line [lindex $shape 0]"
                    if {[llength $words] != 4} {
                        fail $file "$what needs 4 numbers: '[join $words]'"
                    }
                    if {$layer eq ""} {
                        fail $file "$what comes before any LAYER"
                    }
                    lassign [lmap value $words {to_nm $file $what $value}] x1 y1 x2 y2
                    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
                    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
                    if {$x1 == 0 && $x2 == $width} {
                        lappend rails [list $layer $y1 $y2]
                    }
                }
            }
        }
    }
    if {[llength $rails] != 1} {
        fail $file "$context PIN $pin has [llength $rails] full-width RECTs (x 0 to [um $width]), expected 1"
    }
    return [concat $pin [lindex $rails 0]]
}

proc ::harc::template::read_cell_lef {file lex cell} {
    set block [lef_block $file $lex MACRO $cell]
    if {$block eq ""} {
        fail $file "MACRO $cell not found"
    }
    set context "MACRO $cell"
    set statements [lef_statements $file $lex {*}$block $context]

    lassign [lef_size $file $statements $context] width height
    set site [lef_value $file $statements SITE $context]
    if {[llength $site] != 1} {
        fail $file "$context: SITE is not a single name: '[join $site]'"
    }
    set symmetry [lsort [lef_value $file $statements SYMMETRY $context]]
    if {[llength $symmetry] == 0} {
        fail $file "$context: SYMMETRY is empty"
    }

    set values [dict create width $width row_height $height site_name [lindex $site 0] \
        symmetry $symmetry]
    foreach use {GROUND POWER} centre [list 0 $height] {
        lassign [rail $file $statements $use $width $context] pin layer y1 y2
        if {$y1 + $y2 != 2 * $centre} {
            fail $file "$context: $pin rail is centred on y=[um [expr {($y1 + $y2) / 2}]], not on y=[um $centre]"
        }
        dict set values rail_layer,$use $layer
        dict set values rail_width,$use [expr {$y2 - $y1}]
    }
    foreach item {rail_layer rail_width} {
        set ground [dict get $values $item,GROUND]
        set power [dict get $values $item,POWER]
        if {$ground ne $power} {
            if {$item eq "rail_width"} {
                lassign [list [um $ground] [um $power]] ground power
            }
            fail $file "$context: ground and power rails differ in $item ($ground and $power)"
        }
        dict set values $item $ground
        dict unset values $item,GROUND
        dict unset values $item,POWER
    }
    return $values
}

proc ::harc::template::read_site {file lex name} {
    set block [lef_block $file $lex SITE $name]
    if {$block eq ""} {
        fail $file "SITE $name not found"
    }
    set statements [lef_statements $file $lex {*}$block "SITE $name"]
    return [lef_size $file $statements "SITE $name"]
}

# technology LEF

proc ::harc::template::read_layer {file lex layer} {
    set block [lef_block $file $lex LAYER $layer]
    if {$block eq ""} {
        fail $file "LAYER $layer not found"
    }
    set context "LAYER $layer"
    set statements [lef_statements $file $lex {*}$block $context]
    set direction [lef_value $file $statements DIRECTION $context]
    if {$direction ni {HORIZONTAL VERTICAL}} {
        fail $file "$context: DIRECTION '[join $direction]' is not HORIZONTAL or VERTICAL"
    }
    set pitch [lef_value $file $statements PITCH $context]
    switch -- [llength $pitch] {
        1 {set value [lindex $pitch 0]}
        2 {set value [lindex $pitch [expr {$direction eq "HORIZONTAL" ? 1 : 0}]]}
        default {fail $file "$context: PITCH '[join $pitch]' is not one or two numbers"}
    }
    set nm [to_nm $file "$context PITCH" $value]
    if {$nm <= 0} {
        fail $file "$context: PITCH [join $pitch] is not positive"
    }
    return [list $direction $nm]
}

# platform tracks

# Tracks of a preferred-direction layer are spaced across that direction,
# so a horizontal layer takes -y_pitch and a vertical one -x_pitch.
proc ::harc::template::track_pitch {file text layer direction} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line {} line
        if {![string is list $line] || [lindex $line 0] ne "make_tracks"} {
            continue
        }
        if {[lindex $line 1] eq $layer} {
            lappend found [list $number [lrange $line 2 end]]
        }
    }
    if {[llength $found] != 1} {
        fail $file "[llength $found] make_tracks lines for $layer, expected 1"
    }
    lassign [lindex $found 0] number options
    if {[llength $options] % 2 != 0} {
        fail $file "make_tracks $layer at line $number has an option without a value"
    }
    set option [expr {$direction eq "HORIZONTAL" ? "-y_pitch" : "-x_pitch"}]
    if {![dict exists $options $option]} {
        fail $file "make_tracks $layer at line $number has no $option"
    }
    set nm [to_nm $file "make_tracks $layer $option" [dict get $options $option]]
    if {$nm <= 0} {
        fail $file "make_tracks $layer $option is not positive"
    }
    return $nm
}

# GDS through Magic

# Rectangles of a mask layer as Magic would write it, in nm. pSD has no
# Magic type and is rebuilt from the diffusion types, so the GDS must be
# read with mask hints on; without them the tie implant comes back 0.03
# past the cell edges instead of the drawn 0.07.
proc ::harc::template::mask_rects {layer} {
    feedback clear
    select top cell
    lassign [box values] x1 y1 x2 y2
    box values [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
    cif see $layer
    set rects {}
    set count [feedback count]
    for {set index 1} {$index <= $count} {incr index} {
        feedback find $index
        lappend rects [lmap value [box values] {expr {round($value * 1000.0)}}]
    }
    feedback clear
    return $rects
}

# Maximal y intervals over which the rectangles cover x 0..width without
# a gap, each as {y1 y2 edges} with the distinct {left right} extents of
# the covering run along the interval.
proc ::harc::template::bands {rects width} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]

    set bands {}
    set current {}
    foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $bottom && $y2 >= $top} {
                lappend spans [list $x1 $x2]
            }
        }
        set covered {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x1 x2
            if {$covered ne "" && $x1 <= [lindex $covered end 1]} {
                lset covered end 1 [expr {max([lindex $covered end 1], $x2)}]
            } else {
                lappend covered [list $x1 $x2]
            }
        }
        set edge {}
        foreach span $covered {
            if {[lindex $span 0] <= 0 && [lindex $span 1] >= $width} {
                set edge $span
            }
        }
        if {$edge eq ""} {
            if {$current ne ""} {
                lappend bands $current
                set current {}
            }
        } elseif {$current ne "" && [lindex $current 1] == $bottom} {
            lset current 1 $top
            if {$edge ni [lindex $current 2]} {
                lset current 2 end+1 $edge
            }
        } else {
            if {$current ne ""} {
                lappend bands $current
            }
            set current [list $bottom $top [list $edge]]
        }
    }
    if {$current ne ""} {
        lappend bands $current
    }
    return $bands
}

proc ::harc::template::band_at {bands y} {
    foreach band $bands {
        if {[lindex $band 0] <= $y && $y <= [lindex $band 1]} {
            return $band
        }
    }
    return {}
}

# Overhang of a band past both cell edges, which must be equal.
proc ::harc::template::overhang {file what band width} {
    set edges [lindex $band 2]
    if {[llength $edges] != 1} {
        fail $file "$what does not have straight edges along the row"
    }
    lassign [lindex $edges 0] left right
    set overhang [expr {-$left}]
    if {$right - $width != $overhang} {
        fail $file "$what overhangs the cell by [um $overhang] on the left and [um [expr {$right - $width}]] on the right"
    }
    return $overhang
}

# Size, pitch and first-centre offset of the contact row inside a tie band.
proc ::harc::template::contact_row {file what rects band} {
    lassign $band bottom top
    set row {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$y1 + $y2 >= 2 * $bottom && $y1 + $y2 <= 2 * $top} {
            lappend row $rect
        }
    }
    if {[llength $row] < 2} {
        fail $file "$what has [llength $row] contacts, at least 2 are needed for a pitch"
    }
    set row [lsort -integer -index 0 $row]
    set size {}
    set pitch {}
    set previous {}
    foreach rect $row {
        lassign $rect x1 y1 x2 y2
        if {$x2 - $x1 != $y2 - $y1} {
            fail $file "$what has a contact of [um [expr {$x2 - $x1}]] by [um [expr {$y2 - $y1}]], not square"
        }
        if {$size eq ""} {
            set size [expr {$x2 - $x1}]
        } elseif {$x2 - $x1 != $size} {
            fail $file "$what mixes contact sizes [um $size] and [um [expr {$x2 - $x1}]]"
        }
        if {$previous ne ""} {
            set step [expr {$x1 - $previous}]
            if {$pitch eq ""} {
                set pitch $step
            } elseif {$step != $pitch} {
                fail $file "$what has uneven contact pitch ([um $pitch] and [um $step])"
            }
        }
        set previous $x1
    }
    set first [lindex $row 0]
    set offset [expr {([lindex $first 0] + [lindex $first 2]) / 2}]
    return [list $size $pitch $offset]
}

proc ::harc::template::read_cell_gds {file cell width height} {
    if {[cellname list exists $cell] eq "0"} {
        fail $file "cell $cell not found"
    }
    load $cell
    set what "cell $cell"

    # outline check against the LEF
    set bbox [property FIXED_BBOX]
    if {$bbox eq ""} {
        fail $file "$what has no cell boundary (prBoundary)"
    }
    set outline [lmap value $bbox {expr {round($value * 1000.0)}}]
    if {$outline ne [list 0 0 $width $height]} {
        fail $file "$what boundary [lmap value $outline {um $value}] does not match the LEF size [um $width] by [um $height]"
    }

    # nwell
    set bands [bands [mask_rects NWELL] $width]
    if {[llength $bands] != 1} {
        fail $file "$what has [llength $bands] full-width NWell bands, expected 1"
    }
    set nwell [lindex $bands 0]
    if {[lindex $nwell 0] > $height || [lindex $nwell 1] < $height} {
        fail $file "$what NWell band [um_pair $nwell] does not reach the VDD rail at y=[um $height]"
    }
    set values [dict create nwell_y [lrange $nwell 0 1] \
        nwell_overhang [overhang $file "$what NWell" $nwell $width]]

    # psd
    set bands [bands [mask_rects PSD] $width]
    set subtie_psd [band_at $bands 0]
    if {$subtie_psd eq ""} {
        fail $file "$what has no full-width pSD band across y=0"
    }
    set others [lsearch -all -inline -not -exact $bands $subtie_psd]
    if {[llength $others] != 1} {
        fail $file "$what has [llength $others] full-width pSD bands besides the substrate tie, expected 1"
    }
    set psd [lindex $others 0]
    if {[lindex $psd 0] < [lindex $nwell 0] || [lindex $psd 1] > [lindex $nwell 1]} {
        fail $file "$what pSD band [um_pair $psd] is not inside the NWell band [um_pair $nwell]"
    }
    dict set values psd_y [lrange $psd 0 1]
    dict set values psd_overhang [overhang $file "$what pSD" $psd $width]
    dict set values subtie_psd_y [lrange $subtie_psd 0 1]

    # tie activ
    set bands [bands [mask_rects DIFF] $width]
    set subtie [band_at $bands 0]
    if {$subtie eq ""} {
        fail $file "$what has no full-width Activ band across y=0 (substrate tie)"
    }
    set welltie [band_at $bands $height]
    if {$welltie eq ""} {
        fail $file "$what has no full-width Activ band across y=[um $height] (well tie)"
    }
    dict set values subtie_activ_y [lrange $subtie 0 1]
    dict set values welltie_activ_y [lrange $welltie 0 1]

    # tie contacts
    set contacts [mask_rects CONT]
    set subtie_row [contact_row $file "$what substrate tie" $contacts $subtie]
    set welltie_row [contact_row $file "$what well tie" $contacts $welltie]
    if {$subtie_row ne $welltie_row} {
        fail $file "$what substrate and well tie contacts differ (size, pitch, offset [lmap value $subtie_row {um $value}] against [lmap value $welltie_row {um $value}])"
    }
    lassign $subtie_row size pitch offset
    dict set values tie_contact_size $size
    dict set values tie_contact_pitch $pitch
    dict set values tie_contact_offset $offset
    return $values
}

# agreement of the two cells

proc ::harc::template::agree {file first second} {
    variable cells
    dict for {key value} $first {
        set other [dict get $second $key]
        if {$value ne $other} {
            set shown {}
            foreach item [list $value $other] {
                if {[string is entier -strict [lindex $item 0]]} {
                    set item [lmap number $item {um $number}]
                }
                lappend shown $item
            }
            fail $file "[lindex $cells 0] and [lindex $cells 1] disagree on $key ([lindex $shown 0] against [lindex $shown 1])"
        }
    }
    return $first
}

# rules file

proc ::harc::template::generated {values} {
    variable names
    variable end_marker
    set text "# generated part: written by scripts/read_template.tcl from the kit's\n"
    append text "# sg13g2_stdcell LEF and GDS, its technology LEF and the platform's\n"
    append text "# make_tracks.tcl; regenerate rather than edit, with\n"
    append text "#   PDK=ihp-sg13g2 magic -dnull -noconsole\n"
    append text "#     -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc\n"
    append text "#     scripts/read_template.tcl\n"
    append text "namespace eval ::harc::rules \{\n"
    foreach name $names {
        set value [dict get $values $name]
        if {[string match *_y $name]} {
            set value "\{[um_pair $value]\}"
        } elseif {$name ni {site_name rail_layer}} {
            set value [um $value]
        }
        append text "    variable $name $value\n"
    }
    append text "\}\n$end_marker\n"
    return $text
}

proc ::harc::template::write_rules {path values} {
    variable end_marker
    set text [read_text $path "rules file"]
    set lines [split $text \n]
    set marker [lsearch -exact $lines $end_marker]
    if {$marker < 0} {
        fail $path "rules file has no '$end_marker' line, so its hand-written part cannot be kept"
    }
    set kept [join [lrange $lines $marker+1 end] \n]
    set temporary $path.new
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts -nonewline $channel "[generated $values]$kept"
    close $channel
    file rename -force $temporary $path
}

# main

proc ::harc::template::main {} {
    global env
    variable cells
    variable script_path

    if {[tech name] ne "ihp-sg13g2"} {
        fail magic "technology '[tech name]' is loaded, not ihp-sg13g2; run with the ihp-sg13g2 magicrc"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail environment "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set lef [input_path HARC_TEMPLATE_LEF [file join $library lef sg13g2_stdcell.lef]]
    set tech_lef [input_path HARC_TEMPLATE_TECH_LEF [file join $library lef sg13g2_tech.lef]]
    set gds [input_path HARC_TEMPLATE_GDS [file join $library gds sg13g2_stdcell.gds]]
    set tracks_default {}
    if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
        set tracks_default [file join $env(FLOW_HOME) platforms ihp-sg13g2 make_tracks.tcl]
    }
    set tracks [input_path HARC_TEMPLATE_TRACKS $tracks_default]
    if {$tracks eq ""} {
        fail environment "neither HARC_TEMPLATE_TRACKS nor FLOW_HOME is set, so make_tracks.tcl cannot be found"
    }
    set out [input_path HARC_TEMPLATE_OUT \
        [file join [file dirname [file dirname $script_path]] rules sg13g2_template.tcl]]

    # every input present before any parsing
    foreach {path what} [list $lef "cell LEF" $tech_lef "technology LEF" \
            $tracks "track script" $gds GDS $out "rules file"] {
        check_file $path $what
    }

    # cell LEF
    set lex [lef_tokens [read_text $lef "cell LEF"]]
    set per_cell {}
    set widths {}
    foreach cell $cells {
        set cell_values [read_cell_lef $lef $lex $cell]
        lappend widths [dict get $cell_values width]
        lappend per_cell [dict remove $cell_values width]
    }
    set values [agree $lef {*}$per_cell]
    set site [dict get $values site_name]
    lassign [read_site $lef $lex $site] site_width site_height
    if {$site_height != [dict get $values row_height]} {
        fail $lef "SITE $site height [um $site_height] differs from the cell height [um [dict get $values row_height]]"
    }
    foreach cell $cells width $widths {
        if {$width % $site_width != 0} {
            fail $lef "MACRO $cell width [um $width] is not a multiple of the SITE $site width [um $site_width]"
        }
    }
    dict set values site_width $site_width

    # technology LEF and tracks
    set lex [lef_tokens [read_text $tech_lef "technology LEF"]]
    set tracks_text [read_text $tracks "track script"]
    foreach layer {Metal1 Metal2} key {m1 m2} {
        lassign [read_layer $tech_lef $lex $layer] direction pitch
        dict set values ${key}_pitch $pitch
        dict set values ${key}_track_pitch [track_pitch $tracks $tracks_text $layer $direction]
    }

    # GDS
    units microns
    gds readonly true
    gds maskhints yes
    # Magic reports a bad stream on its own and reads on, so an empty
    # library is the only sign left to act on.
    set before [llength [cellname list allcells]]
    gds read $gds
    if {[llength [cellname list allcells]] == $before} {
        fail $gds "no cells could be read; the file is not a GDS stream or is garbled"
    }
    set per_cell {}
    foreach cell $cells width $widths {
        lappend per_cell [read_cell_gds $gds $cell $width [dict get $values row_height]]
    }
    set values [dict merge $values [agree $gds {*}$per_cell]]

    write_rules $out $values
    puts "read_template: wrote [file normalize $out]"
}

# Magic exits 0 after an uncaught script error, so every failure is caught
# here and turned into exit status 1.
if {[catch {::harc::template::main} message options]} {
    if {[dict get $options -errorcode] eq {HARC TEMPLATE}} {
        puts stderr "read_template: $message"
    } else {
        puts stderr "read_template: internal error: [dict get $options -errorinfo]"
    }
    exit 1
}
quit -noprompt
