namespace eval ::harc::access {
    variable via_cut 0.19
    variable via_enclosure 0.01
    variable orientations {N FS FN S}
}

# rules from the source tree, unless the caller loaded them already
apply {{script} {
    if {[info exists ::harc::rules::m1_pitch]} {
        return
    }
    set rules [file join [file dirname [file dirname [file dirname $script]]] rules sg13g2_template.tcl]
    if {[file isfile $rules]} {
        uplevel #0 [list source $rules]
    }
}} [file normalize [info script]]

# unit conversion

proc ::harc::access::nm {value {what value}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what \"$value\" is not a number"
    }
    set scaled [expr {$value * 1000.0}]
    set whole [expr {round($scaled)}]
    if {abs($scaled - $whole) > 1e-6} {
        error "$what $value is off the 1 nm grid"
    }
    return $whole
}

proc ::harc::access::um {nanometres} {
    set text [string trimright [string trimright [format %.3f [expr {$nanometres / 1000.0}]] 0] .]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

# grid from the rules

proc ::harc::access::rule {name} {
    if {![info exists ::harc::rules::$name]} {
        error "rule $name is not defined: source rules/sg13g2_template.tcl first"
    }
    return [nm [set ::harc::rules::$name] $name]
}

# Track offsets seen from a cell origin placed at multiples of step on a grid
# of the given pitch. The offset is where the tracks fall in the cell's own frame.
proc ::harc::access::phases {step pitch} {
    set found {}
    set offset 0
    while {$offset ni $found} {
        lappend found $offset
        set offset [expr {($offset - $step) % $pitch}]
    }
    return [lsort -integer $found]
}

proc ::harc::access::orientation {flip} {
    if {$flip in {N FS FN S}} {
        return $flip
    }
    if {[string is boolean -strict $flip]} {
        return [expr {$flip ? "FN" : "N"}]
    }
    error "orientation \"$flip\" must be N, FS, FN, S or a boolean"
}

# lef reader

proc ::harc::access::read_lef {file} {
    if {![file isfile $file]} {
        error "LEF file not found: $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set library [dict create]
    set state top
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} [string map {; " ; "} $line]]
        set keyword [lindex $words 0]
        set place "$file:$number"

        switch -- $state {
            top {
                if {$keyword eq "PROPERTYDEFINITIONS"} {
                    set state definitions
                } elseif {$keyword eq "MACRO"} {
                    if {[llength $words] != 2} {
                        error "$place: cannot parse \"$line\""
                    }
                    set macro [lindex $words 1]
                    set size {}
                    set origin {0 0}
                    set pins [dict create]
                    set state macro
                }
            }
            definitions {
                if {$words eq {END PROPERTYDEFINITIONS}} {
                    set state top
                }
            }
            macro {
                switch -- $keyword {
                    SIZE {
                        if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"} {
                            error "$place: cannot parse SIZE of macro $macro in \"$line\""
                        }
                        if {[catch {
                            set width [nm [lindex $words 1] width]
                            set height [nm [lindex $words 3] height]
                        } message]} {
                            error "$place: $message in SIZE of macro $macro"
                        }
                        if {$width <= 0 || $height <= 0} {
                            error "$place: SIZE of macro $macro is not positive"
                        }
                        set size [list $width $height]
                    }
                    ORIGIN {
                        if {[llength $words] != 4 || [lindex $words 3] ne ";"
                                || [catch {
                                    set origin [list [nm [lindex $words 1]] [nm [lindex $words 2]]]
                                }]} {
                            error "$place: cannot parse ORIGIN of macro $macro in \"$line\""
                        }
                    }
                    PIN {
                        if {[llength $words] != 2} {
                            error "$place: cannot parse \"$line\" in macro $macro"
                        }
                        set pin [lindex $words 1]
                        set use SIGNAL
                        set shapes {}
                        set state pin
                    }
                    OBS - DENSITY {
                        set state skip
                    }
                    MACRO {
                        error "$place: MACRO before the END of macro $macro"
                    }
                    END {
                        if {[lindex $words 1] ne $macro} {
                            error "$place: \"$line\" does not close macro $macro"
                        }
                        if {$size eq ""} {
                            error "$file: macro $macro has no SIZE"
                        }
                        lassign $origin dx dy
                        set placed [dict create]
                        dict for {name rects} $pins {
                            set moved {}
                            foreach rect $rects {
                                lassign $rect x0 y0 x1 y1
                                lappend moved [lmap value [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                                        [expr {$x1 + $dx}] [expr {$y1 + $dy}]] {um $value}]
                            }
                            dict set placed $name Metal1 $moved
                        }
                        dict set library $macro [dict create \
                                size [lmap value $size {um $value}] pins $placed]
                        set state top
                    }
                }
            }
            skip {
                if {$words eq "END"} {
                    set state macro
                }
            }
            pin {
                switch -- $keyword {
                    USE {
                        set use [string toupper [lindex $words 1]]
                    }
                    PORT {
                        set layer ""
                        set state port
                    }
                    PIN - MACRO {
                        error "$place: $keyword before the END of pin $pin in macro $macro"
                    }
                    END {
                        if {[lindex $words 1] ne $pin} {
                            error "$place: \"$line\" does not close pin $pin in macro $macro"
                        }
                        if {$use ni {POWER GROUND}} {
                            if {$shapes eq ""} {
                                error "$file: pin $pin of macro $macro has no Metal1 PORT shapes"
                            }
                            dict set pins $pin $shapes
                        }
                        set state macro
                    }
                }
            }
            port {
                if {$words eq "END"} {
                    set state pin
                    continue
                }

                # one or more statements, each closed by its own semicolon
                set statement {}
                foreach word $words {
                    if {$word ne ";"} {
                        lappend statement $word
                        continue
                    }
                    set bad 0
                    switch -- [lindex $statement 0] {
                        LAYER {
                            set bad [expr {[llength $statement] < 2}]
                            set layer [lindex $statement 1]
                        }
                        CLASS {
                            set bad [expr {[llength $statement] != 2}]
                        }
                        RECT {
                            set corners [lrange $statement 1 end]
                            if {[lindex $corners 0] eq "MASK"} {
                                set corners [lrange $corners 2 end]
                            }
                            set bad [expr {[llength $corners] != 4 || [catch {
                                lassign [lmap value $corners {nm $value coordinate}] x0 y0 x1 y1
                            }]}]
                            if {!$bad && $layer eq ""} {
                                error "$place: RECT before LAYER in PORT of pin $pin in macro $macro"
                            }
                            if {!$bad && ($x0 == $x1 || $y0 == $y1)} {
                                error "$place: RECT of zero area in PORT of pin $pin in macro $macro"
                            }
                            if {!$bad && $layer eq "Metal1"} {
                                lappend shapes [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                                        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
                            }
                        }
                        default {
                            set bad 1
                        }
                    }
                    if {$bad} {
                        error "$place: cannot parse \"$line\" in PORT of pin $pin in macro $macro"
                    }
                    set statement {}
                }
                if {$statement ne ""} {
                    error "$place: cannot parse \"$line\" in PORT of pin $pin in macro $macro"
                }
            }
        }
    }

    if {$state ne "top"} {
        error "$file: file ends inside macro $macro"
    }
    if {[dict size $library] == 0} {
        error "$file: no MACRO found"
    }
    return $library
}

# union test

# True when the box is wholly covered by the union of the shapes. The box is
# cut along every shape edge that crosses it, and each piece must then lie in
# a single shape. Edges count as inside.
proc ::harc::access::covered {shapes left bottom right top} {
    set xs [list $left $right]
    set ys [list $bottom $top]
    set near {}
    foreach shape $shapes {
        lassign $shape x0 y0 x1 y1
        if {$x1 <= $left || $x0 >= $right || $y1 <= $bottom || $y0 >= $top} {
            continue
        }
        lappend near $shape
        foreach x [list $x0 $x1] {
            if {$x > $left && $x < $right} {
                lappend xs $x
            }
        }
        foreach y [list $y0 $y1] {
            if {$y > $bottom && $y < $top} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        foreach c [lrange $ys 0 end-1] d [lrange $ys 1 end] {
            set hit 0
            foreach shape $near {
                lassign $shape x0 y0 x1 y1
                if {$x0 <= $a && $x1 >= $b && $y0 <= $c && $y1 >= $d} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                return 0
            }
        }
    }
    return 1
}

# access points

# Shapes are given in the cell frame and moved into the placed frame by the
# orientation. The tracks then sit at xphase + k * pitch in that frame.
proc ::harc::access::points {shapes width height xphase yphase orientation} {
    variable via_cut
    variable via_enclosure
    set xpitch [rule m2_track_pitch]
    set ypitch [rule m1_pitch]
    set side [expr {[nm $via_cut] + 2 * [nm $via_enclosure]}]
    if {$side % 2} {
        error "via landing of $side nm has no centre on the 1 nm grid"
    }
    set half [expr {$side / 2}]

    set boxes {}
    foreach shape $shapes {
        lassign $shape x0 y0 x1 y1
        if {$orientation in {FN S}} {
            lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
        }
        if {$orientation in {FS S}} {
            lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
        }
        lappend boxes [list $x0 $y0 $x1 $y1]
    }
    if {$boxes eq ""} {
        return 0
    }

    lassign [lindex $boxes 0] left bottom right top
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }

    set found 0
    set xstart [expr {$left + $half + ($xphase - $left - $half) % $xpitch}]
    set ystart [expr {$bottom + $half + ($yphase - $bottom - $half) % $ypitch}]
    for {set x $xstart} {$x + $half <= $right} {incr x $xpitch} {
        for {set y $ystart} {$y + $half <= $top} {incr y $ypitch} {
            if {[covered $boxes [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $half}] [expr {$y + $half}]]} {
                incr found
            }
        }
    }
    return $found
}

proc ::harc::access::count {rects width height xphase flip {yphase 0}} {
    set shapes {}
    foreach rect $rects {
        if {[llength $rect] != 4} {
            error "rectangle \"$rect\" needs four coordinates"
        }
        lassign [lmap value $rect {nm $value coordinate}] x0 y0 x1 y1
        lappend shapes [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    }
    return [points $shapes [nm $width width] [nm $height height] \
            [expr {[nm $xphase xphase] % [rule m2_track_pitch]}] \
            [expr {[nm $yphase yphase] % [rule m1_pitch]}] [orientation $flip]]
}

# worst case per pin

proc ::harc::access::worst {library macro} {
    variable orientations
    if {![dict exists $library $macro]} {
        error "macro $macro is not in the LEF"
    }
    lassign [lmap value [dict get $library $macro size] {nm $value}] width height
    set xphases [phases [rule site_width] [rule m2_track_pitch]]
    set yphases [phases [rule row_height] [rule m1_pitch]]

    set result [dict create]
    dict for {pin layers} [dict get $library $macro pins] {
        set shapes [lmap rect [dict get $layers Metal1] {lmap value $rect {nm $value}}]
        set least {}
        foreach yphase $yphases {
            foreach orientation $orientations {
                foreach xphase $xphases {
                    set found [points $shapes $width $height $xphase $yphase $orientation]
                    if {$least eq "" || $found < [dict get $least count]} {
                        set least [dict create count $found orient $orientation \
                                xphase [um $xphase] yphase [um $yphase]]
                    }
                }
            }
        }
        dict set result $pin $least
    }
    return $result
}

proc ::harc::access::check {library macro {min 2}} {
    if {![string is integer -strict $min] || $min < 0} {
        error "minimum access count \"$min\" must be a non-negative integer"
    }
    set failures {}
    dict for {pin least} [worst $library $macro] {
        set found [dict get $least count]
        if {$found < $min} {
            lappend failures [list $pin $found [dict remove $least count]]
        }
    }
    return $failures
}
