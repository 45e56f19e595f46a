namespace eval ::harc::checker {
    # Magic layer names of the IHP technology, by the type of their doping
    variable diffusion {
        ndiff n ndiffc n hvndiff n hvndiffc n
        pdiff p pdiffc p hvpdiff p hvpdiffc p
    }
    variable transistors {nmos n hvnmos n pmos p hvpmos p}
    variable taps {
        psubdiff p psubdiffcont p ptapdiff p ptapdiffcont p
        hvpsubdiff p hvpsubdiffcont p hvptapdiff p hvptapdiffcont p
        nsubdiff n nsubdiffcont n ntapdiff n ntapdiffcont n
        hvnsubdiff n hvnsubdiffcont n hvntapdiff n hvntapdiffcont n
    }
    variable no_ring "no closed tap ring of Activ around the devices"
}

# layout text

# A Magic .mag file as {rects {LAYER {{x1 y1 x2 y2} ...}} labels {{TEXT
# LAYER x1 y1 x2 y2} ...}}, in nm, for a lambda of lambda nm. Magic saves
# each file at the coarsest scale its shapes allow, so the magscale line
# of every file is applied.
proc ::harc::checker::parse_mag {text lambda source} {
    if {![string is integer -strict $lambda] || $lambda <= 0} {
        error "harc: $source: lambda '$lambda' is not a whole number of nm"
    }
    set scale [list $lambda 1]
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "harc: $source: not a Magic layout (no 'magic' first line)"
    }
    set rects {}
    set labels {}
    set section ""
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} {
            error "harc: $source line $number: text after '<< end >>'"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {set ended 1}
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tech - timestamp - port - string {}
            magscale {
                lassign $words - numerator denominator
                if {[llength $words] != 3 || ![string is integer -strict $numerator] \
                        || ![string is integer -strict $denominator] || $numerator <= 0 || $denominator <= 0} {
                    error "harc: $source line $number: '$line' is not 'magscale N D'"
                }
                if {[llength $rects] || [llength $labels]} {
                    error "harc: $source line $number: magscale after the first shape"
                }
                set scale [list [expr {$lambda * $numerator}] $denominator]
            }
            use - transform - box {
                error "harc: $source line $number: the layout holds a subcell; the checker reads flat layouts only"
            }
            rect {
                if {$section eq "checkpaint"} continue
                if {$section in {"" labels properties}} {
                    error "harc: $source line $number: rect outside a layer section"
                }
                lappend rects $section [scaled [lrange $words 1 end] $scale $source $number]
            }
            flabel - rlabel {
                if {[llength $words] < 7} {
                    error "harc: $source line $number: label '$line' is cut short"
                }
                set shape [scaled [lrange $words 2 5] $scale $source $number]
                lappend labels [list [lindex $words end] [lindex $words 1] {*}$shape]
            }
            default {
                error "harc: $source line $number: '$line' cannot be read"
            }
        }
    }
    if {!$ended} {
        error "harc: $source: no '<< end >>' line; the layout is cut short"
    }
    set layers {}
    foreach {layer shape} $rects {
        dict lappend layers $layer $shape
    }
    return [dict create rects $layers labels $labels]
}

# coordinates times numerator over denominator, which must give whole nm
proc ::harc::checker::scaled {values scale source number} {
    lassign $scale numerator denominator
    if {[llength $values] != 4} {
        error "harc: $source line $number: a rectangle needs four coordinates"
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "harc: $source line $number: coordinate '$value' is not a whole number"
        }
    }
    lassign $values x1 y1 x2 y2
    if {$x2 < $x1 || $y2 < $y1} {
        error "harc: $source line $number: rectangle '$values' is inverted"
    }
    set scaled {}
    foreach value $values {
        set product [expr {$value * $numerator}]
        if {$product % $denominator} {
            error "harc: $source line $number: coordinate $value is off the 1 nm grid"
        }
        lappend scaled [expr {$product / $denominator}]
    }
    return $scaled
}

proc ::harc::checker::read_mag {path lambda} {
    if {![file readable $path]} {
        error "harc: layout $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse_mag $text $lambda $path]
}

# rectangles

# true when two rectangles overlap or share an edge of some length
proc ::harc::checker::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$x >= 0 && $y >= 0 && ($x > 0 || $y > 0)}]
}

# squared edge-to-edge distance, zero where they touch or overlap
proc ::harc::checker::gap_squared {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x [expr {max(0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set y [expr {max(0, max($ay1, $by1) - min($ay2, $by2))}]
    return [expr {$x * $x + $y * $y}]
}

proc ::harc::checker::bbox {shapes} {
    set box [lindex $shapes 0]
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] \
            [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
    }
    return $box
}

# groups of shapes joined by touching, as lists of shapes
proc ::harc::checker::groups {shapes} {
    set count [llength $shapes]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            if {[touch [lindex $shapes $first] [lindex $shapes $second]]} {
                set root_first [find_root $parent $first]
                set root_second [find_root $parent $second]
                if {$root_first != $root_second} {
                    lset parent $root_second $root_first
                }
            }
        }
    }
    set found {}
    for {set index 0} {$index < $count} {incr index} {
        dict lappend found [find_root $parent $index] [lindex $shapes $index]
    }
    return [dict values $found]
}

proc ::harc::checker::find_root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# shapes of the layers whose type in table is kind
proc ::harc::checker::shapes_of {geometry table kind} {
    set found {}
    dict for {layer shapes} [dict get $geometry rects] {
        if {[dict exists $table $layer] && [dict get $table $layer] eq $kind} {
            lappend found {*}$shapes
        }
    }
    return $found
}

# drain regions

# The diffusion regions of a net that are transistor terminals, as
# {type n|p shapes {...} box {x1 y1 x2 y2}}. selection is Magic's net
# selection from the label, layout the whole cell.
proc ::harc::checker::drains {net selection layout} {
    variable diffusion
    variable transistors
    set names [lmap label [dict get $selection labels] {lindex $label 0}]
    if {$net ni $names} {
        error "net $net has no label in the layout"
    }
    set found {}
    foreach type {n p} {
        set gates [shapes_of $layout $transistors $type]
        foreach region [groups [shapes_of $selection $diffusion $type]] {
            set terminal 0
            foreach shape $region {
                foreach gate $gates {
                    if {[touch $shape $gate]} {
                        set terminal 1
                        break
                    }
                }
                if {$terminal} break
            }
            if {$terminal} {
                lappend found [dict create type $type shapes $region box [bbox $region]]
            }
        }
    }
    if {![llength $found]} {
        error "net $net has no drain region (no diffusion of the net beside a transistor gate)"
    }
    return $found
}

# least distance between a region of first and a region of second, as
# {squared nm^2 first REGION second REGION ties N}; the earlier pair is
# named and ties counts the other pairs at the same distance
proc ::harc::checker::nearest {first second} {
    if {![llength $first] || ![llength $second]} {
        error "harc: nearest needs a drain region on both sides"
    }
    set best {}
    foreach one $first {
        foreach other $second {
            set squared {}
            foreach a [dict get $one shapes] {
                foreach b [dict get $other shapes] {
                    set gap [gap_squared $a $b]
                    if {$squared eq "" || $gap < $squared} {
                        set squared $gap
                    }
                }
            }
            if {$best eq "" || $squared < [dict get $best squared]} {
                set best [dict create squared $squared first $one second $other ties 0]
            } elseif {$squared == [dict get $best squared]} {
                dict incr best ties
            }
        }
    }
    return $best
}

# reporting numbers

proc ::harc::checker::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc ::harc::checker::um_box {box} {
    return "([join [lmap value $box {um $value}]])"
}

proc ::harc::checker::describe_region {net region} {
    return "$net [dict get $region type]+ [um_box [dict get $region box]]"
}

# rows

proc ::harc::checker::row {cell rule measured limit verdict detail} {
    return [dict create cell $cell rule $rule measured $measured limit $limit \
        verdict $verdict detail $detail]
}

# storage_node_spacing from the drains of the two nets; the limit is
# compared in whole nm squared, so a diagonal gap is never rounded
proc ::harc::checker::spacing_row {cell node complement node_drains complement_drains minimum} {
    set near [nearest $node_drains $complement_drains]
    set squared [dict get $near squared]
    set limit [expr {round($minimum * 1000)}]
    # shown rounded down, so a failing diagonal never reads as the limit
    set distance [expr {int(floor(sqrt($squared)))}]
    set verdict [expr {$squared >= $limit * $limit ? "pass" : "fail"}]
    set detail "[describe_region $node [dict get $near first]] to\
        [describe_region $complement [dict get $near second]]"
    set ties [dict get $near ties]
    if {$ties == 1} {
        append detail ", and 1 more pair at the same distance"
    } elseif {$ties > 1} {
        append detail ", and $ties more pairs at the same distance"
    }
    return [row $cell storage_node_spacing "[um $distance] um" "at least [um $limit] um" $verdict $detail]
}

# rings

# Closed tap rings of one doping that enclose a transistor, as {type n|p
# box {...}}. Each group of touching tap shapes is laid on the grid of its
# own edges; a grid cell that is not tap and cannot reach the border of
# the group's box is enclosed.
proc ::harc::checker::rings {layout} {
    variable taps
    variable transistors
    set devices [concat [shapes_of $layout $transistors n] [shapes_of $layout $transistors p]]
    set found {}
    foreach type {p n} {
        foreach group [groups [shapes_of $layout $taps $type]] {
            if {[encloses $group $devices]} {
                lappend found [dict create type $type box [bbox $group]]
            }
        }
    }
    return $found
}

proc ::harc::checker::encloses {group devices} {
    set xs {}
    set ys {}
    foreach shape $group {
        lassign $shape x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # tap cover of each grid cell, by its centre
    array set covered {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set covered($i,$j) 0
            foreach shape $group {
                lassign $shape x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    set covered($i,$j) 1
                    break
                }
            }
        }
    }

    # flood from the border
    array set open {}
    set queue {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {($i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1) && !$covered($i,$j)} {
                set open($i,$j) 1
                lappend queue [list $i $j]
            }
        }
    }
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            if {$covered($ni,$nj) || [info exists open($ni,$nj)]} continue
            set open($ni,$nj) 1
            lappend queue [list $ni $nj]
        }
    }

    # a device centre in a cell that the flood did not reach
    foreach device $devices {
        lassign $device x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {$x <= [lindex $xs 0] || $x >= [lindex $xs end] || $y <= [lindex $ys 0] || $y >= [lindex $ys end]} continue
        set i [lsearch -real -sorted -bisect $xs $x]
        set j [lsearch -real -sorted -bisect $ys $y]
        if {!$covered($i,$j) && ![info exists open($i,$j)]} {
            return 1
        }
    }
    return 0
}

# the two ring rules: not applicable without a ring, and a failure with one
# until the ring is measured
proc ::harc::checker::ring_rows {cell rings width_min spacing_max} {
    variable no_ring
    set width_limit "at least [um [expr {round($width_min * 1000)}]] um"
    set spacing_limit "at most [um [expr {round($spacing_max * 1000)}]] um"
    if {![llength $rings]} {
        return [list \
            [row $cell guard_ring_width - $width_limit n/a $no_ring] \
            [row $cell guard_ring_spacing - $spacing_limit n/a $no_ring]]
    }
    set where [join [lmap ring $rings {
        string cat "[dict get $ring type]+ ring " [um_box [dict get $ring box]]
    }] ", "]
    return [list \
        [row $cell guard_ring_width - $width_limit fail "not measured yet: $where"] \
        [row $cell guard_ring_spacing - $spacing_limit fail "not measured yet: $where"]]
}

# every rule of a cell that could not be measured
proc ::harc::checker::failure_rows {cell message} {
    set message "cannot be measured: $message"
    set rows {}
    foreach {rule limit} [list \
            storage_node_spacing "at least [um [expr {round($::harc::rules::storage_node_spacing_min * 1000)}]] um" \
            guard_ring_width "at least [um [expr {round($::harc::rules::guard_ring_width_min * 1000)}]] um" \
            guard_ring_spacing "at most [um [expr {round($::harc::rules::guard_ring_spacing_max * 1000)}]] um"] {
        lappend rows [row $cell $rule - $limit fail $message]
    }
    return $rows
}

# all three rules of one cell from its net selections and whole layout
proc ::harc::checker::measure {cell node complement selections layout} {
    foreach {net other} [list $node $complement $complement $node] {
        set names [lmap label [dict get $selections $net labels] {lindex $label 0}]
        if {$other in $names} {
            error "storage node $node and complement $complement are one net in the layout"
        }
    }
    set node_drains [drains $node [dict get $selections $node] $layout]
    set complement_drains [drains $complement [dict get $selections $complement] $layout]
    return [list \
        [spacing_row $cell $node $complement $node_drains $complement_drains \
            $::harc::rules::storage_node_spacing_min] \
        {*}[ring_rows $cell [rings $layout] \
            $::harc::rules::guard_ring_width_min $::harc::rules::guard_ring_spacing_max]]
}

proc ::harc::checker::check_limits {} {
    foreach name {storage_node_spacing_min guard_ring_width_min guard_ring_spacing_max} {
        if {![info exists ::harc::rules::$name]} {
            error "harc: the rules file does not set $name"
        }
        set value [set ::harc::rules::$name]
        if {![string is double -strict $value] || $value <= 0} {
            error "harc: rules file: $name '$value' is not a positive length in um"
        }
    }
}

proc ::harc::checker::failed {rows} {
    foreach row $rows {
        if {[dict get $row verdict] eq "fail"} {return 1}
    }
    return 0
}

# report

proc ::harc::checker::report {rows header} {
    set columns {cell rule measured limit verdict detail}
    set table [list $columns]
    foreach row $rows {
        lappend table [lmap column $columns {dict get $row $column}]
    }
    set widths {}
    foreach column $columns {
        set index [llength $widths]
        set widest 0
        foreach line $table {
            set widest [expr {max($widest, [string length [lindex $line $index]])}]
        }
        lappend widths $widest
    }
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    foreach line $table {
        set cells {}
        foreach value [lrange $line 0 end-1] width [lrange $widths 0 end-1] {
            lappend cells [format %-*s $width $value]
        }
        lappend cells [lindex $line end]
        lappend lines [string trimright [join $cells "  "]]
    }
    set failures 0
    foreach row $rows {
        if {[dict get $row verdict] eq "fail"} {incr failures}
    }
    lappend lines "" "[llength $rows] rows, $failures failed"
    return [join $lines \n]\n
}
