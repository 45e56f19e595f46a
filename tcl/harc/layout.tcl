namespace eval ::harc::layout {
    variable cell {}
    variable place {}
    variable shapes {}
    variable ports {}
    variable straps {}
    variable rule
    array set rule {
        contact 0.16
        diff_surround 0.07
        diff_space 0.21
        gate_to_contact 0.19
        narrow_gate_to_contact 0.22
        narrow_width 0.30
        poly_surround 0.07
        poly_width 0.13
        metal_surround 0.05
        metal_width 0.16
        edge_margin 0.09
        well_surround 0.31
        gate_to_tap 0.33
    }
}

# contact centre to gate edge; gencell moves the contact out on narrow
# devices because of the widened contact landing
proc ::harc::layout::contact_offset {width} {
    variable rule
    if {$width < $rule(narrow_width)} {
        return $rule(narrow_gate_to_contact)
    }
    return $rule(gate_to_contact)
}

proc ::harc::layout::bands {} {
    variable rule
    set nwell_bottom [lindex $::harc::rules::nwell_y 0]
    set welltie_bottom [lindex $::harc::rules::welltie_activ_y 0]
    set subtie_top [lindex $::harc::rules::subtie_activ_y 1]
    set n_low [::harc::snap [expr {$subtie_top + $rule(gate_to_tap)}]]
    set n_high [::harc::snap [expr {$nwell_bottom - $rule(well_surround)}]]
    set p_low [::harc::snap [expr {$nwell_bottom + $rule(well_surround)}]]
    set p_high [::harc::snap [expr {$welltie_bottom - $rule(gate_to_tap)}]]
    return [dict create nmos [list $n_low $n_high] pmos [list $p_low $p_high]]
}

# x of every device and net at each contact, without Magic
proc ::harc::layout::plan {cell} {
    variable rule
    set bands [bands]
    set devices [dict get $cell devices]

    # device fits its band
    dict for {name item} $devices {
        lassign [dict get $bands [dict get $item type]] low high
        if {[dict get $item w] > $high - $low + 1e-9} {
            error "harc: [dict get $cell name]: device $name W [dict get $item w] um\
                does not fit the [dict get $item type] band of the row\
                ([::harc::fmt [expr {$high - $low}]] um from $low to $high)"
        }
    }

    # main band edges follow the widest device of each row
    set widest [dict create nmos 0 pmos 0]
    dict for {name item} $devices {
        set type [dict get $item type]
        if {[dict get $item w] > [dict get $widest $type]} {
            dict set widest $type [dict get $item w]
        }
    }
    lassign [dict get $bands nmos] n_low
    lassign [dict get $bands pmos] - p_high
    set main [dict create \
        nmos [list $n_low [::harc::snap [expr {$n_low + [dict get $widest nmos]}]]] \
        pmos [list [::harc::snap [expr {$p_high - [dict get $widest pmos]}]] $p_high]]

    set place [dict create]
    set last [dict create nmos {} pmos {}]
    set anchor [expr {$rule(edge_margin) + $rule(diff_surround) + $rule(contact) / 2.0 + 0.03}]
    set first 1
    foreach column [dict get $cell columns] {
        set members [dict get $column devices]

        # orient each device so that it shares a net with its left neighbour
        set sides {}
        foreach name $members {
            set item [dict get $devices $name]
            set type [dict get $item type]
            set pair [list [dict get $item source] [dict get $item drain]]
            set previous [dict get $last $type]
            if {$previous ne "" && [lindex $pair 1] eq [dict get $previous right]} {
                set pair [lreverse $pair]
            }
            if {$name in [dict get $cell flip]} {
                set pair [lreverse $pair]
            }
            dict set sides $name $pair
        }

        # column anchor is the left contact centre of its devices
        if {!$first} {
            set needed 0
            foreach name $members {
                set type [dict get $devices $name type]
                set previous [dict get $last $type]
                if {$previous eq ""} continue
                set left [lindex [dict get $sides $name] 0]
                if {$left eq [dict get $previous right]} {
                    set here [dict get $previous right_x]
                } else {
                    set here [expr {[dict get $previous right_x] + $rule(contact) \
                        + 2 * $rule(diff_surround) + $rule(diff_space) + 0.06}]
                }
                if {$here > $needed} {set needed $here}
            }
            set anchor [expr {$needed + [dict get $column space]}]
        }
        set anchor [::harc::snap $anchor]
        set first 0

        foreach name $members {
            set item [dict get $devices $name]
            set type [dict get $item type]
            set offset [contact_offset [dict get $item w]]
            set length [dict get $item l]
            set gate_x [::harc::snap [expr {$anchor + $offset + $length / 2.0}]]
            set right_x [::harc::snap [expr {$anchor + 2 * $offset + $length}]]
            lassign [dict get $main $type] low high
            set width [dict get $item w]
            set where [expr {[dict exists $cell align $name] ? [dict get $cell align $name] \
                : ($type eq "nmos" ? "bottom" : "top")}]
            if {$where eq "bottom"} {
                set y [expr {$low + $width / 2.0}]
            } elseif {$where eq "centre"} {
                set y [expr {($low + $high) / 2.0}]
            } else {
                set y [expr {$high - $width / 2.0}]
            }
            lassign [dict get $sides $name] left right
            dict set place $name [dict create type $type gate_x $gate_x y [::harc::snap $y] \
                left $left right $right left_x $anchor right_x $right_x \
                w $width l $length]
            dict set last $type [dict create name $name right $right right_x $right_x]
        }
        if {[llength $members] == 2} {
            lassign [lmap name $members {dict get $place $name}] first_item second_item
            set left [expr {max([dict get $first_item gate_x] - [dict get $first_item l] / 2.0, \
                [dict get $second_item gate_x] - [dict get $second_item l] / 2.0)}]
            set right [expr {min([dict get $first_item gate_x] + [dict get $first_item l] / 2.0, \
                [dict get $second_item gate_x] + [dict get $second_item l] / 2.0)}]
            if {$right - $left < 0.13 - 1e-9} {
                error "harc: [dict get $cell name]: gates of column $members overlap by\
                    [::harc::fmt [expr {max(0, $right - $left)}]] um, less than the 0.13 um poly bridge"
            }
        }
    }
    return $place
}

# least left edge at or after x that gives a Via1 landing on every
# Metal2 track phase, which fall on the gcd of site and track pitch
proc ::harc::layout::track_edge {x} {
    set site [expr {round($::harc::rules::site_width * 1000)}]
    set pitch [expr {round($::harc::rules::m2_track_pitch * 1000)}]
    while {$pitch} {
        set next [expr {$site % $pitch}]
        set site $pitch
        set pitch $next
    }
    set step $site
    set half 105
    set nanometres [expr {round($x * 1000)}]
    set centre [expr {(($nanometres + $half + $step - 1) / $step) * $step}]
    return [expr {($centre - $half) / 1000.0}]
}

proc ::harc::layout::gate {device} {
    variable place
    return [dict get $place $device gate_x]
}

# net of a device terminal, so that labels follow the device lines
proc ::harc::layout::terminal {device which} {
    variable cell
    if {$which ni {gate drain source}} {
        error "harc: terminal $device: '$which' is not gate, drain or source"
    }
    if {![dict exists $cell devices $device]} {
        error "harc: terminal: unknown device '$device'"
    }
    return [dict get $cell devices $device $which]
}

proc ::harc::layout::contact {device net} {
    variable place
    set item [dict get $place $device]
    if {[dict get $item left] eq $net} {return [dict get $item left_x]}
    if {[dict get $item right] eq $net} {return [dict get $item right_x]}
    error "harc: device $device has no contact on net $net"
}

# vertical extent of a device's contact landing
proc ::harc::layout::contact_span {device} {
    variable place
    variable rule
    set item [dict get $place $device]
    set half [expr {max([dict get $item w], $rule(narrow_width)) / 2.0 - $rule(diff_surround)}]
    set y [dict get $item y]
    return [list [::harc::snap [expr {$y - $half}]] [::harc::snap [expr {$y + $half}]]]
}

proc ::harc::layout::bare {device net} {
    variable cell
    set entries [dict get $cell bare]
    return [expr {$net in $entries || "$device:$net" in $entries}]
}

proc ::harc::layout::rect {layer x1 y1 x2 y2} {
    box [::harc::fmt $x1]um [::harc::fmt $y1]um [::harc::fmt $x2]um [::harc::fmt $y2]um
    paint $layer
}

proc ::harc::layout::metal {net x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

proc ::harc::layout::polycontact {x y} {
    variable rule
    set half [expr {$rule(contact) / 2.0}]
    set pad [expr {$half + $rule(poly_surround)}]
    set landing [expr {$half + $rule(metal_surround)}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal1 [expr {$x - $landing}] [expr {$y - $half}] [expr {$x + $landing}] [expr {$y + $half}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# gate poly of one device carried past its diffusion to y, for a contact
# that lands beside the end of a gate without a column bridge
proc ::harc::layout::gate_extend {device y} {
    variable place
    if {![dict exists $place $device]} {
        error "harc: gate_extend: unknown device '$device'"
    }
    set item [dict get $place $device]
    set left [expr {[dict get $item gate_x] - [dict get $item l] / 2.0}]
    set right [expr {[dict get $item gate_x] + [dict get $item l] / 2.0}]
    set top [::harc::snap [expr {[dict get $item y] + [dict get $item w] / 2.0}]]
    set bottom [::harc::snap [expr {[dict get $item y] - [dict get $item w] / 2.0}]]
    if {$y > $top} {
        rect poly $left $top $right $y
    } elseif {$y < $bottom} {
        rect poly $left $y $right $bottom
    } else {
        error "harc: gate_extend $device: y $y lies on the diffusion"
    }
}

# a polycontact where gates of one net are tied by poly
proc ::harc::layout::polyport {net x y} {
    variable ports
    if {[dict exists $ports $net]} {
        error "harc: polyport $net: the net has a port already"
    }
    polycontact $x $y
    dict set ports $net [list $x $y]
}

# poly at the port's height from a device's gate to the port of its gate
# net, so that the gate follows the net named in the device line
proc ::harc::layout::tie {device} {
    variable cell
    variable place
    variable ports
    variable rule
    set net [terminal $device gate]
    if {![dict exists $ports $net]} {
        error "harc: tie $device: gate net $net has no polyport"
    }
    lassign [dict get $ports $net] x y
    set column {}
    foreach candidate [dict get $cell columns] {
        if {$device in [dict get $candidate devices]} {
            set column [dict get $candidate devices]
        }
    }
    if {[llength $column] != 2} {
        error "harc: tie $device: only the gate of a two-device column reaches the channel"
    }
    set low 0
    set high $::harc::rules::row_height
    foreach member $column {
        set item [dict get $place $member]
        set edge [expr {[dict get $item y] + ([dict get $item type] eq "nmos" ? 1 : -1) * [dict get $item w] / 2.0}]
        if {[dict get $item type] eq "nmos"} {set low $edge} else {set high $edge}
    }
    set half [expr {$rule(poly_width) / 2.0}]
    if {$y - $half < $low + $rule(poly_surround) - 1e-9 || $y + $half > $high - $rule(poly_surround) + 1e-9} {
        error "harc: tie $device: port of $net at y $y is outside the channel of its column"
    }
    set item [dict get $place $device]
    set pad [expr {$rule(contact) / 2.0 + $rule(poly_surround)}]
    set left [expr {min([dict get $item gate_x] - [dict get $item l] / 2.0, $x - $pad)}]
    set right [expr {max([dict get $item gate_x] + [dict get $item l] / 2.0, $x + $pad)}]
    rect poly $left [expr {$y - $half}] $right [expr {$y + $half}]
}

proc ::harc::layout::pin {net x1 y1 x2 y2} {
    variable pins
    rect metal1 $x1 $y1 $x2 $y2
    lappend pins $net [list $x1 $y1 $x2 $y2]
}

# one vertical metal strap over every contact of a net at one x
proc ::harc::layout::strap {net} {
    variable place
    variable rule
    variable straps
    set columns {}
    dict for {device item} $place {
        foreach side {left right} {
            if {[dict get $item $side] ne $net || [bare $device $net]} continue
            set x [dict get $item ${side}_x]
            lassign [contact_span $device] low high
            if {[dict exists $columns $x]} {
                lassign [dict get $columns $x] old_low old_high
                set low [expr {min($low, $old_low)}]
                set high [expr {max($high, $old_high)}]
            }
            dict set columns $x [list $low $high]
        }
    }
    if {![dict size $columns]} {
        error "harc: strap $net: the net has no contact"
    }
    set half [expr {$rule(contact) / 2.0 + $rule(metal_surround)}]
    dict for {x span} $columns {
        lassign $span low high
        set shape [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
        rect metal1 {*}$shape
        if {![dict exists $straps $net]} {
            dict set straps $net $shape
        }
    }
}

proc ::harc::layout::supply_straps {} {
    variable cell
    variable place
    variable rule
    set power [::harc::describe::supply $cell power]
    set ground [::harc::describe::supply $cell ground]
    set half [expr {$rule(contact) / 2.0 + $rule(metal_surround)}]
    set height $::harc::rules::row_height
    dict for {device item} $place {
        foreach side {left right} {
            set net [dict get $item $side]
            if {$net ni [list $power $ground] || [bare $device $net]} continue
            set x [dict get $item ${side}_x]
            lassign [contact_span $device] low high
            if {$net eq $power} {
                rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $height
            } else {
                rect metal1 [expr {$x - $half}] 0 [expr {$x + $half}] $high
            }
        }
    }
}

# diffusion between neighbours on one net, and contacts taken off bare nets
proc ::harc::layout::diffusion_joins {} {
    variable cell
    variable place
    variable rule
    set rows [dict create nmos {} pmos {}]
    foreach column [dict get $cell columns] {
        foreach device [dict get $column devices] {
            dict lappend rows [dict get $place $device type] $device
        }
    }
    set reach [expr {$rule(contact) / 2.0 + $rule(diff_surround)}]
    dict for {type devices} $rows {
        set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
        set previous ""
        foreach device $devices {
            set item [dict get $place $device]
            if {$previous ne ""} {
                set before [dict get $place $previous]
                if {[dict get $before right] eq [dict get $item left] \
                        && [dict get $before right_x] < [dict get $item left_x]} {
                    set low [expr {max([dict get $before y] - [dict get $before w] / 2.0, \
                        [dict get $item y] - [dict get $item w] / 2.0)}]
                    set high [expr {min([dict get $before y] + [dict get $before w] / 2.0, \
                        [dict get $item y] + [dict get $item w] / 2.0)}]
                    if {$high - $low < 0.15 - 1e-9} {
                        error "harc: [dict get $cell name]: $previous and $device share\
                            [dict get $item left] but their diffusions do not overlap"
                    }
                    rect $diffusion [dict get $before right_x] $low [dict get $item left_x] $high
                }
            }
            set previous $device
        }
        foreach device $devices {
            set item [dict get $place $device]
            foreach side {left right} {
                if {![bare $device [dict get $item $side]]} continue
                set x [dict get $item ${side}_x]
                set half_w [expr {max([dict get $item w], $rule(narrow_width)) / 2.0}]
                set y [dict get $item y]
                box [::harc::fmt [expr {$x - $reach - 0.05}]]um [::harc::fmt [expr {$y - $half_w}]]um \
                    [::harc::fmt [expr {$x + $reach + 0.05}]]um [::harc::fmt [expr {$y + $half_w}]]um
                erase metal1
                set diffusion_contact [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
                erase $diffusion_contact
                box [::harc::fmt [expr {$x - $reach}]]um [::harc::fmt [expr {$y - $half_w + $rule(diff_surround)}]]um \
                    [::harc::fmt [expr {$x + $reach}]]um [::harc::fmt [expr {$y + $half_w - $rule(diff_surround)}]]um
                paint $diffusion
            }
        }
    }
}

# poly from each nmos gate to the pmos gate of its column
proc ::harc::layout::gate_bridges {} {
    variable cell
    variable place
    foreach column [dict get $cell columns] {
        set members [dict get $column devices]
        if {[llength $members] != 2} continue
        set spans {}
        foreach device $members {
            set item [dict get $place $device]
            set left [expr {[dict get $item gate_x] - [dict get $item l] / 2.0}]
            set right [expr {[dict get $item gate_x] + [dict get $item l] / 2.0}]
            dict set spans [dict get $item type] [list $left $right \
                [expr {[dict get $item y] - [dict get $item w] / 2.0}] \
                [expr {[dict get $item y] + [dict get $item w] / 2.0}]]
        }
        lassign [dict get $spans nmos] n_left n_right - n_top
        lassign [dict get $spans pmos] p_left p_right p_bottom
        set left [expr {max($n_left, $p_left)}]
        set right [expr {min($n_right, $p_right)}]
        if {$right - $left < 0.13 - 1e-9} {
            error "harc: [dict get $cell name]: gates of column $members do not line up"
        }
        rect poly $left $n_top $right $p_bottom
    }
}

proc ::harc::layout::rails_and_ties {width} {
    set height $::harc::rules::row_height
    set half [expr {$::harc::rules::rail_width / 2.0}]
    rect metal1 0 -$half $width $half
    rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    lassign $::harc::rules::subtie_activ_y low high
    rect psubdiff 0 $low $width $high
    lassign $::harc::rules::welltie_activ_y well_low well_high
    rect nsubdiff 0 $well_low $width $well_high
    set size $::harc::rules::tie_contact_size
    for {set x $::harc::rules::tie_contact_offset} {$x < $width} {set x [expr {$x + $::harc::rules::tie_contact_pitch}]} {
        set x1 [expr {$x - $size / 2.0}]
        set x2 [expr {$x + $size / 2.0}]
        rect psubdiffcont $x1 [expr {-$size / 2.0}] $x2 [expr {$size / 2.0}]
        rect nsubdiffcont $x1 [expr {$height - $size / 2.0}] $x2 [expr {$height + $size / 2.0}]
    }

    lassign $::harc::rules::nwell_y nwell_low nwell_high
    set overhang $::harc::rules::nwell_overhang
    rect nwell -$overhang $nwell_low [expr {$width + $overhang}] $nwell_high
}

proc ::harc::layout::label_port {net kind rect index} {
    lassign $rect x1 y1 x2 y2
    box [::harc::fmt $x1]um [::harc::fmt $y1]um [::harc::fmt $x2]um [::harc::fmt $y2]um
    label $net FreeSans 0.1um 0 0 0 c metal1
    port make $index
    switch -- $kind {
        input {port class input; port use signal}
        output {port class output; port use signal}
        power {port class inout; port use power; port shape abutment}
        ground {port class inout; port use ground; port shape abutment}
    }
}

proc ::harc::layout::width_of {cell place pins} {
    variable rule
    set right 0
    dict for {device item} $place {
        set edge [expr {[dict get $item right_x] + $rule(contact) / 2.0 + $rule(diff_surround) + 0.12}]
        if {$edge > $right} {set right $edge}
    }
    foreach {net rect} $pins {
        set edge [expr {[lindex $rect 2] + $rule(edge_margin)}]
        if {$edge > $right} {set right $edge}
    }
    set site $::harc::rules::site_width
    set sites [expr {int(ceil($right / $site - 1e-6))}]
    if {[dict get $cell sites] > 0} {
        if {[dict get $cell sites] < $sites} {
            error "harc: [dict get $cell name]: sites [dict get $cell sites] is narrower\
                than the $sites sites that the devices and pins need"
        }
        set sites [dict get $cell sites]
    }
    return $sites
}

proc ::harc::layout::build {description outdir} {
    variable cell
    variable place
    variable pins
    variable ports
    variable straps
    set cell $description
    set place [plan $cell]
    set pins {}
    set ports {}
    set straps {}
    set name [dict get $cell name]
    set devices_cell ${name}_devices

    # devices from the kit's generators
    random seed 1
    load $devices_cell -silent
    dict for {device item} $place {
        set parameters [dict get $cell devices $device]
        box 0 0 0 0
        set generator sg13g2::[dict get $parameters model]
        magic::gencell $generator $device w [dict get $parameters w] l [dict get $parameters l] \
            nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1
        select cell $device
        lassign [box values] x1 y1 x2 y2
        set x [expr {[dict get $item gate_x] - ($x2 - $x1) / 2.0}]
        set y [expr {[dict get $item y] - ($y2 - $y1) / 2.0}]
        move to [::harc::fmt $x]um [::harc::fmt $y]um
        select clear
    }

    # flat copy, so that the random subcell names never reach the GDS
    select top cell
    flatten $name
    load $name
    cellname delete $devices_cell
    foreach child [cellname list allcells] {
        if {[string match sg13_lv_* $child]} {cellname delete $child}
    }

    diffusion_joins
    gate_bridges
    supply_straps
    namespace eval ::harc::layout::draw [list namespace path ::harc::layout]
    namespace eval ::harc::layout::draw [dict get $cell layout]

    set sites [width_of $cell $place $pins]
    set width [::harc::snap [expr {$sites * $::harc::rules::site_width}]]
    set height $::harc::rules::row_height
    rails_and_ties $width

    # ports in description order
    set index 1
    set half [expr {$::harc::rules::rail_width / 2.0}]
    dict for {net kind} [dict get $cell ports] {
        switch -- $kind {
            power {set rects [list [list 0 [expr {$height - $half}] $width [expr {$height + $half}]]]}
            ground {set rects [list [list 0 -$half $width $half]]}
            default {
                set rects {}
                foreach {pin_net rect} $pins {
                    if {$pin_net eq $net} {lappend rects $rect}
                }
                if {![llength $rects]} {
                    error "harc: $name: port $net has no pin shape in the layout"
                }
            }
        }
        foreach rect $rects {
            label_port $net $kind $rect $index
        }
        incr index
    }

    # internal storage nets get a plain label on their strap, so that the
    # hardening checker can find them in the layout; no port is made
    foreach net [dict get $cell storage] {
        if {[dict exists $cell ports $net]} continue
        if {![dict exists $straps $net]} {
            error "harc: $name: storage net $net has no strap to carry its label"
        }
        lassign [dict get $straps $net] x1 y1 x2 y2
        box [::harc::fmt $x1]um [::harc::fmt $y1]um [::harc::fmt $x2]um [::harc::fmt $y2]um
        label $net FreeSans 0.1um 0 0 0 c metal1
    }

    property FIXED_BBOX [join [lmap value [list 0 0 $width $height] {::harc::fmt $value}]]
    property LEFclass CORE
    property LEFsite $::harc::rules::site_name
    property LEFsymmetry "X Y"
    return [dict create width $width sites $sites]
}

proc ::harc::layout::drc_count {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set total 0
    foreach entry [drc listall count] {
        lassign $entry cell count
        if {![string is integer -strict $count]} {
            error "harc: Magic's DRC count '$entry' cannot be read"
        }
        incr total $count
    }
    return $total
}
