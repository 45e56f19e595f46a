namespace eval ::harc::hardening {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # keys that every record of a result file must hold
    variable keys {
        study {cell corner label input direction vdd frontier critical_width runs}
        charge {cell corner label node verdict runs}
    }

    # coarse height steps and the widest coarse width, in ps
    variable steps 10
    variable widest 200
}

foreach {part command} {util ::harc::snap describe ::harc::describe::load budget ::harc::budget::readConfig
        datasheet ::harc::datasheet::table} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}

# result files

proc ::harc::hardening::read {path kind} {
    variable keys
    if {![dict exists $keys $kind]} {
        error "hardening: unknown record kind '$kind'"
    }
    return [lmap entry [::harc::records hardening $path $kind [dict get $keys $kind]] {lindex $entry 1}]
}

# figures

proc ::harc::hardening::isWidth {value} {
    return [expr {$value eq "none" || ([string is integer -strict $value] && $value > 0)}]
}

# A width or charge of none means no upset within the search, so it is
# greater than every figure. The least of two is returned; ties keep the
# first.
proc ::harc::hardening::less {first second} {
    if {$second eq "none"} {
        return $first
    }
    if {$first eq "none"} {
        return $second
    }
    return [expr {$second < $first ? $second : $first}]
}

# least upsetting height step of a study's coarse frontier, or none
proc ::harc::hardening::leastStep {study} {
    variable steps
    set least none
    foreach {width step} [dict get $study frontier] {
        if {$step ne "none" && (![string is integer -strict $step] || $step < 1 || $step > $steps)} {
            error "hardening: [dict get $study cell] [dict get $study label] has the height step '$step' at $width ps"
        }
        set least [less $least $step]
    }
    return $least
}

# The worse state of each direction of one cell at one corner: the least
# critical width at full height and the least critical height, each with
# the state and input that gave it.
proc ::harc::hardening::worst {studies cell corner direction {inputs ""}} {
    set found [dict create width none width_at "" step none step_at "" vdd ""]
    set seen 0
    foreach study $studies {
        if {[dict get $study cell] ne $cell || [dict get $study corner] ne $corner
                || [dict get $study direction] ne $direction} {
            continue
        }
        if {$inputs ne "" && [dict get $study input] ni $inputs} {
            continue
        }
        incr seen
        set width [dict get $study critical_width]
        if {![isWidth $width]} {
            error "hardening: $cell [dict get $study label] at $corner has the critical width '$width'"
        }
        set at "[dict get $study label] [dict get $study input]"
        if {[dict get $found width_at] eq "" || [less [dict get $found width] $width] ne [dict get $found width]} {
            dict set found width $width
            dict set found width_at $at
        }
        set step [leastStep $study]
        if {[dict get $found step_at] eq "" || [less [dict get $found step] $step] ne [dict get $found step]} {
            dict set found step $step
            dict set found step_at $at
        }
        dict set found vdd [dict get $study vdd]
    }
    if {!$seen} {
        error "hardening: no $direction glitch of $cell at $corner"
    }
    return $found
}

proc ::harc::hardening::cells {records} {
    set found {}
    foreach record $records {
        if {[dict get $record cell] ni $found} {
            lappend found [dict get $record cell]
        }
    }
    return $found
}

proc ::harc::hardening::corners {records cell} {
    set found {}
    foreach record $records {
        if {[dict get $record cell] eq $cell && [dict get $record corner] ni $found} {
            lappend found [dict get $record corner]
        }
    }
    return $found
}

# inputs that hold one level in every vulnerable state, such as a reset
proc ::harc::hardening::controls {cell} {
    set states [::harc::describe::vulnerable $cell]
    set inputs [::harc::describe::inputs $cell]
    set found {}
    for {set at 0} {$at < [llength $inputs]} {incr at} {
        if {[llength [lsort -unique [lmap state $states {lindex $state 0 $at}]]] == 1
                && [llength $states] > 2} {
            lappend found [lindex $inputs $at]
        }
    }
    return $found
}

# The paper's finding on one cell at one corner: the least critical width
# of the states that store 0 against that of the states that store 1, over
# glitches on the data inputs. The result is holds, fails or undecided
# (both none, or equal).
proc ::harc::hardening::finding {studies cell name corner} {
    set data [lmap input [::harc::describe::inputs $cell] {
        if {$input in [controls $cell]} continue
        set input
    }]
    set least {0 none 1 none}
    set seen {0 0 1 0}
    foreach study $studies {
        if {[dict get $study cell] ne $name || [dict get $study corner] ne $corner
                || [dict get $study input] ni $data} {
            continue
        }
        set stored [string index [dict get $study label] end]
        if {$stored ni {0 1}} {
            error "hardening: state '[dict get $study label]' of $name does not end in a stored value"
        }
        dict set least $stored [less [dict get $least $stored] [dict get $study critical_width]]
        dict incr seen $stored
    }
    if {![dict get $seen 0] || ![dict get $seen 1]} {
        error "hardening: $name at $corner lacks the states that store 0 or 1"
    }
    set zero [dict get $least 0]
    set one [dict get $least 1]
    if {$zero eq $one} {
        set verdict undecided
    } elseif {[less $zero $one] eq $zero} {
        set verdict holds
    } else {
        set verdict fails
    }
    return [dict create zero $zero one $one verdict $verdict]
}

# Least critical charge of one node over the states, or the verdict that
# stands for every state (not_sensitive, none_to_cap). A state that left
# the models' range before it upset held at least up to its low_fc, so
# below the least upset it leaves the least unknown: the node is then out
# of range, held to the least such charge.
proc ::harc::hardening::charge {records cell corner node} {
    set least none
    set at ""
    set held none
    set heldAt ""
    set verdicts {}
    foreach record $records {
        if {[dict get $record cell] ne $cell || [dict get $record corner] ne $corner
                || [dict get $record node] ne $node} {
            continue
        }
        set verdict [dict get $record verdict]
        lappend verdicts $verdict
        switch -- $verdict {
            upset - out_of_range {
                set key [expr {$verdict eq "upset" ? "charge_fc" : "low_fc"}]
                if {![dict exists $record $key] || ![string is double -strict [dict get $record $key]]
                        || [dict get $record $key] < 0 || ($verdict eq "upset" && [dict get $record $key] == 0)} {
                    error "hardening: $cell $node [dict get $record label] at $corner has no [expr {$verdict eq "upset" ? "charge" : "charge that held"}]"
                }
                set value [dict get $record $key]
                if {$verdict eq "upset" && ($at eq "" || $value < $least)} {
                    set least $value
                    set at [dict get $record label]
                }
                if {$verdict eq "out_of_range" && ($heldAt eq "" || $value < $held)} {
                    set held $value
                    set heldAt [dict get $record label]
                }
            }
            not_sensitive - none_to_cap {}
            default {
                error "hardening: $cell $node [dict get $record label] at $corner has the verdict '$verdict'"
            }
        }
    }
    if {![llength $verdicts]} {
        error "hardening: no charge of $node of $cell at $corner"
    }
    if {$heldAt ne "" && ($at eq "" || $held < $least)} {
        return [dict create charge none at $heldAt verdict out_of_range held $held]
    }
    if {$at eq ""} {
        set verdict [expr {"none_to_cap" in $verdicts ? "none_to_cap" : "not_sensitive"}]
        return [dict create charge none at "" verdict $verdict]
    }
    return [dict create charge $least at $at verdict upset]
}

# text

proc ::harc::hardening::volts {step vdd} {
    variable steps
    if {$step eq "none"} {
        return "none"
    }
    return "[format %.3f [expr {$vdd * $step / double($steps)}]] V ([expr {100 * $step / $steps}] %)"
}

proc ::harc::hardening::ps {width} {
    variable widest
    return [expr {$width eq "none" ? "none to $widest ps" : "$width ps"}]
}

proc ::harc::hardening::ratio {down up} {
    if {$down eq "none" || $up eq "none"} {
        return "n/a"
    }
    return [format %.2f [expr {double($down) / $up}]]
}

proc ::harc::hardening::fc {entry} {
    switch -- [dict get $entry verdict] {
        upset {return "[format %.3g [dict get $entry charge]] fC ([dict get $entry at])"}
        none_to_cap {return "none to 100 fC"}
        not_sensitive {return "not sensitive"}
        out_of_range {return "out of model range, held to [format %.3g [dict get $entry held]] fC ([dict get $entry at])"}
    }
}


# Misses against the shipped-gate equivalents: a cell whose least
# critical width at full height, or least critical charge over its two
# nodes, is below its equivalent's at the same corner. Each miss is
# {cell corner figure cell_value base_value}.
proc ::harc::hardening::misses {studies baseStudies charges baseCharges nodes} {
    set found {}
    foreach name [cells $studies] {
        foreach corner [corners $studies $name] {
            set own none
            set base none
            foreach direction {up down} {
                set own [less $own [dict get [worst $studies $name $corner $direction] width]]
                set base [less $base [dict get [worst $baseStudies ${name}_BASE $corner $direction] width]]
            }
            if {$own ne "none" && [less $base $own] ne $base} {
                lappend found [list $name $corner critical_width_ps $own $base]
            }
            if {![llength $charges]} {
                continue
            }
            lassign [dict get $nodes $name] storage complement
            set own none
            set base none
            set unknown {}
            foreach node [list $storage $complement] baseNode [list [baseNode $storage] [baseNode $complement]] {
                set entry [charge $charges $name $corner $node]
                set own [less $own [dict get $entry charge]]
                if {[dict get $entry verdict] eq "out_of_range"} {
                    lappend unknown $node [dict get $entry held]
                }
                set base [less $base [dict get [charge $baseCharges ${name}_BASE $corner $baseNode] charge]]
            }
            if {$own ne "none" && [less $base $own] ne $base} {
                lappend found [list $name $corner critical_charge_fc $own $base]
            }
            foreach {node held} $unknown {
                lappend found [list $name $corner charge_out_of_range_$node $held $base]
            }
        }
    }
    return $found
}

# the equivalent's loop node stands for X
proc ::harc::hardening::baseNode {node} {
    return [expr {$node eq "X" ? "hold" : $node}]
}

# pending rows that a list of misses needs
proc ::harc::hardening::pendingRows {misses} {
    set rows {}
    foreach miss $misses {
        lassign $miss name corner figure own base
        if {[regexp {^charge_out_of_range_(.+)$} $figure -> node]} {
            lappend rows [list "release-0.1:miss:hardening:$name:$corner:$figure" \
                "$node leaves the models' range (-0.3 V to VDD + 0.3 V) before the output upsets, so it has no critical charge; it held to $own fC"]
            continue
        }
        set what [expr {$figure eq "critical_width_ps" ? "least critical glitch width at full height" : "least critical charge of the storage node and its complement"}]
        set unit [expr {$figure eq "critical_width_ps" ? "ps" : "fC"}]
        lappend rows [list "release-0.1:miss:hardening:$name:$corner:$figure" \
            "$what $own $unit, below the shipped-gate equivalent's $base $unit"]
    }
    return $rows
}

# Pending rows of the misses that signoff/pending lacks, and rows of the
# form release-0.1:miss:hardening:* there that no miss needs.
proc ::harc::hardening::comparePending {misses pendingText} {
    set wanted [lmap row [pendingRows $misses] {lindex $row 0}]
    set present {}
    foreach line [split $pendingText \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[string match release-0.1:miss:hardening:* $key]} {
            lappend present $key
        }
    }
    set lacking [lmap key $wanted {if {$key in $present} continue; set key}]
    set stale [lmap key $present {if {$key in $wanted} continue; set key}]
    return [dict create lacking $lacking stale $stale]
}

# Report text. data holds studies, base_studies, charges, base_charges,
# descriptions (cell name to description), rules (rows of the rules
# report) and sources (the commands and commit that made each input).
proc ::harc::hardening::text {data} {
    variable steps
    variable widest
    dict with data {}
    set names [cells $studies]
    set lines [list "# Hardening of release 0.1" "" \
        "<!-- generated by [dict get $sources report]; do not edit -->" ""]

    lappend lines "Each cell is held in every vulnerable state of its next-state function and disturbed in two ways.\
        A trapezoidal glitch on the input that could flip the stored value measures how much input noise the keeper rides out,\
        and a double-exponential current pulse on the storage node X and its complement Q measures the charge that a particle strike must deposit.\
        Every figure below was simulated on the extracted netlist at typ_1p20V_25C and slow_1p08V_125C, and sits beside the same figure for the cell's shipped-gate equivalent, built from sg13g2_stdcell as make baseline describes it." ""

    # glitches
    lappend lines "## Input glitches" "" \
        "A run upsets the cell when its output is past VDD/2 and still there 3 ns after the glitch ends.\
        The critical width is the least upsetting width at full height (VDD), found by bisection to 1 ps between 1 and $widest ps outside CI and committed.\
        CI runs each committed width again, and one picosecond less must hold while the width itself upsets.\
        The critical height is the least upsetting height of the coarse grid, in steps of VDD/$steps, at any of the widths 2, 5, 10, 20, 50, 100 and $widest ps.\
        The coarse frontier is monotone, so it is found by a staircase walk from full height at the narrowest width, one width wider after a run that holds and one step lower after an upset, and CI walks it again.\
        Each figure is the worse state of its direction, named by A, B and the stored value and by the glitched input.\
        The ratio is the critical width down over the critical width up." ""
    set rows {}
    foreach name $names {
        foreach corner [corners $studies $name] {
            set up [worst $studies $name $corner up]
            set down [worst $studies $name $corner down]
            set baseUp [worst $base_studies ${name}_BASE $corner up]
            set baseDown [worst $base_studies ${name}_BASE $corner down]
            set vdd [dict get $up vdd]
            lappend rows [list $name $corner \
                "[ps [dict get $up width]] ([dict get $up width_at])" \
                "[volts [dict get $up step] $vdd]" \
                "[ps [dict get $down width]] ([dict get $down width_at])" \
                "[volts [dict get $down step] $vdd]" \
                [ratio [dict get $down width] [dict get $up width]] \
                "[ps [dict get $baseUp width]] / [ps [dict get $baseDown width]]"]
        }
    }
    lappend lines {*}[::harc::datasheet::table {Cell Corner {Width up} {Height up} {Width down} {Height down} {Down/up} {Shipped gates, width up / down}} $rows] ""
    lappend lines "Figures from [dict get $sources glitch], and for the shipped gates from [dict get $sources base_glitch]." ""

    # finding
    lappend lines "## States that store 0 against states that store 1" "" \
        "The reference paper found that the states holding 0 at the output fail under smaller input glitches than those holding 1.\
        For each cell the table compares the least critical width of the states that store 0 with that of the states that store 1, over glitches on the data inputs.\
        For C2N_X1 the stored value is the complement of QN.\
        A reset or set input is left out of this comparison and appears in the glitch table above." ""
    set rows {}
    set verdicts {}
    foreach name $names {
        set cell [dict get $descriptions $name]
        foreach corner [corners $studies $name] {
            set result [finding $studies $cell $name $corner]
            lappend rows [list $name $corner [ps [dict get $result zero]] [ps [dict get $result one]] [dict get $result verdict]]
            dict lappend verdicts $name [list $corner [dict get $result verdict]]
        }
    }
    lappend lines {*}[::harc::datasheet::table {Cell Corner {Stored 0} {Stored 1} Finding} $rows] ""
    set holding {}
    set other {}
    dict for {name found} $verdicts {
        set against [lmap entry $found {
            lassign $entry corner verdict
            expr {$verdict eq "holds" ? [continue] : "$corner ([expr {$verdict eq "fails" ? "the states that store 1 fail first" : "undecided"}])"}
        }]
        if {![llength $against]} {
            lappend holding $name
        } else {
            lappend other "$name at [join $against { and }]"
        }
    }
    if {[llength $holding]} {
        lappend lines "The finding holds on SG13G2 at every corner run for [join $holding {, }]."
    }
    foreach entry $other {
        lappend lines "It does not hold for $entry."
    }
    lappend lines ""

    # charge
    lappend lines "## Critical charge" "" \
        "The pulse has a 5 ps rise and a 50 ps fall time constant and is signed by the diffusion that collects it.\
        The search starts at the node's extracted capacitance times VDD/2, doubles or halves to the first bracket and then bisects to 2 % of the bracket, between 0.5 fC and a cap of 100 fC.\
        It runs outside CI, and CI runs both ends of each committed bracket again, the lower end holding and the upper end upsetting.\
        The search of the shipped-gate equivalents starts at 0.5 fC and only doubles.\
        Each figure is the least over the vulnerable states, with the state that gave it.\
        The shipped-gate equivalent's loop node (hold) stands for X." ""
    set rows {}
    foreach name $names {
        lassign [dict get [dict get $descriptions $name] storage] storage complement
        foreach corner [corners $studies $name] {
            set row [list $name $corner]
            foreach node [list $storage $complement] {
                lappend row [fc [charge $charges $name $corner $node]]
            }
            foreach node [list $storage $complement] {
                lappend row [fc [charge $base_charges ${name}_BASE $corner [baseNode $node]]]
            }
            lappend rows $row
        }
    }
    lappend lines {*}[::harc::datasheet::table {Cell Corner {Storage node} Complement {Shipped gates, storage} {Shipped gates, complement}} $rows] ""
    lappend lines "The storage node and its complement are X and Q, and for C2N_X1 QN and X.\
        Figures from [dict get $sources charge], and for the shipped gates from [dict get $sources base_charge]." ""

    # spacing
    lappend lines "## Storage-node spacing" "" \
        "The hardening rules of the rules file are measured on each layout by [dict get $sources rules]." ""
    lappend lines {*}[::harc::datasheet::table {Cell Rule Measured Limit Verdict} $rules] ""

    # misses
    set missed [misses $studies $base_studies $charges $base_charges \
        [dict map {name cell} $descriptions {dict get $cell storage}]]
    lappend lines "## Misses" ""
    if {![llength $missed]} {
        lappend lines "Every cell meets or passes its shipped-gate equivalent in least critical width and least critical charge at every corner run."
    } else {
        lappend lines "A cell whose least critical width at full height, or least critical charge, is below its shipped-gate equivalent's at the same corner is a miss and stays on the pending list." ""
        set rows {}
        foreach miss $missed {
            lassign $miss name corner figure own base
            if {[regexp {^charge_out_of_range_(.+)$} $figure -> node]} {
                lappend rows [list $name $corner "critical charge of $node, out of model range" "held to $own fC" \
                    [expr {$base eq "none" ? "none" : "$base fC"}]]
                continue
            }
            set unit [expr {$figure eq "critical_width_ps" ? "ps" : "fC"}]
            lappend rows [list $name $corner [expr {$unit eq "ps" ? "critical width" : "critical charge"}] "$own $unit" "$base $unit"]
        }
        lappend lines {*}[::harc::datasheet::table {Cell Corner Figure Cell {Shipped gates}} $rows]
    }
    lappend lines ""
    return [join $lines \n]
}

# datasheet part

# Frontier of the worse state of one direction, as {percent width} from
# the lowest upsetting height up: at each coarse height the least coarse
# width that upsets, and at full height the critical width to 1 ps.
proc ::harc::hardening::frontier {studies cell corner direction} {
    variable steps
    set at [dict get [worst $studies $cell $corner $direction] width_at]
    foreach study $studies {
        if {[dict get $study cell] eq $cell && [dict get $study corner] eq $corner
                && "[dict get $study label] [dict get $study input]" eq $at} {
            break
        }
    }
    set points {}
    for {set step 1} {$step <= $steps} {incr step} {
        set least none
        foreach {width upset} [dict get $study frontier] {
            if {$upset ne "none" && $upset <= $step} {
                set least [less $least $width]
            }
        }
        if {$step == $steps} {
            set least [dict get $study critical_width]
        }
        if {$least ne "none"} {
            lappend points [list [expr {100 * $step / $steps}] $least]
        }
    }
    return $points
}

# log scale of widths from 1 to the widest
proc ::harc::hardening::plotX {width} {
    variable widest
    return [format %.1f [expr {60 + 380 * log($width) / log($widest)}]]
}

proc ::harc::hardening::plotY {percent} {
    return [format %.1f [expr {250 - 2.2 * $percent}]]
}

# An SVG plot of the frontiers of one cell, up and down, at each corner
# run: a glitch above and to the right of a line upsets the cell.
proc ::harc::hardening::plot {studies name source} {
    variable widest
    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"480\" height=\"300\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<!-- generated by $source; do not edit -->" \
        "<rect width=\"480\" height=\"300\" fill=\"white\"/>"]
    foreach tick {1 2 5 10 20 50 100 200} {
        set x [plotX $tick]
        lappend lines "<line x1=\"$x\" y1=\"30\" x2=\"$x\" y2=\"250\" stroke=\"#ddd\"/>" \
            "<text x=\"$x\" y=\"265\" text-anchor=\"middle\">$tick</text>"
    }
    foreach percent {0 20 40 60 80 100} {
        set y [plotY $percent]
        lappend lines "<line x1=\"60\" y1=\"$y\" x2=\"440\" y2=\"$y\" stroke=\"#ddd\"/>" \
            "<text x=\"54\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">$percent</text>"
    }
    lappend lines "<text x=\"250\" y=\"285\" text-anchor=\"middle\">glitch width at half height (ps)</text>" \
        "<text x=\"16\" y=\"140\" text-anchor=\"middle\" transform=\"rotate(-90 16 140)\">glitch height (% of VDD)</text>" \
        "<text x=\"250\" y=\"18\" text-anchor=\"middle\">$name glitch frontier, worse state of each direction</text>"
    set styles {up {#1f5fbf} down {#bf3f1f}}
    set dashes [list "" "6,3" "2,2"]
    set legend 0
    foreach corner [corners $studies $name] dash $dashes {
        if {$corner eq ""} break
        foreach direction {up down} {
            set points [frontier $studies $name $corner $direction]
            if {![llength $points]} continue
            set coordinates [lmap point $points {
                lassign $point percent width
                string cat [plotX $width] , [plotY $percent]
            }]
            set dashed [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
            lappend lines "<polyline fill=\"none\" stroke=\"[dict get $styles $direction]\" stroke-width=\"2\"$dashed points=\"[join $coordinates]\"/>"
            set y [expr {40 + 14 * $legend}]
            lappend lines "<line x1=\"70\" y1=\"$y\" x2=\"95\" y2=\"$y\" stroke=\"[dict get $styles $direction]\" stroke-width=\"2\"$dashed/>" \
                "<text x=\"100\" y=\"[expr {$y + 4}]\">$direction, $corner</text>"
            incr legend
        }
    }
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}

# hardening rows of one cell's datasheet
proc ::harc::hardening::section {data name plotFile} {
    dict with data {}
    set cell [dict get $descriptions $name]
    lassign [dict get $cell storage] storage complement
    set lines [list "## Hardening" "" \
        "Critical glitches at full height and the least critical height, for the worse state of each direction, and the least critical charge over the vulnerable states.\
        The hardening report gives the method and the shipped-gate figures, from [dict get $sources glitch] and [dict get $sources charge]." ""]
    set header [list Figure]
    set rows [list [list "critical width up"] [list "critical width down"] [list "critical height up"] \
        [list "critical height down"] [list "width ratio, down over up"] \
        [list "critical charge, $storage"] [list "critical charge, $complement"]]
    foreach corner [corners $studies $name] {
        lappend header $corner
        set up [worst $studies $name $corner up]
        set down [worst $studies $name $corner down]
        set vdd [dict get $up vdd]
        set values [list "[ps [dict get $up width]] ([dict get $up width_at])" \
            "[ps [dict get $down width]] ([dict get $down width_at])" \
            [volts [dict get $up step] $vdd] [volts [dict get $down step] $vdd] \
            [ratio [dict get $down width] [dict get $up width]] \
            [fc [charge $charges $name $corner $storage]] [fc [charge $charges $name $corner $complement]]]
        set index 0
        foreach value $values {
            lset rows $index [linsert [lindex $rows $index] end $value]
            incr index
        }
    }
    lappend lines {*}[::harc::datasheet::table $header $rows] "" \
        "!\[Glitch frontier of $name\]($plotFile)" ""
    return $lines
}

# inputs

# Everything the report and the datasheets read for the named cells: the
# committed reference in views/hardening, which CI runs either side, the
# shipped-gate reference in views/baseline, the rules report of the build
# and the cell descriptions. at names the commit.
proc ::harc::hardening::load {root names at} {
    set studies [read [file join $root views hardening glitch.txt] study]
    set charges [read [file join $root views hardening charge.txt] charge]
    set baseStudies [read [file join $root views baseline glitch.txt] study]
    set baseCharges [read [file join $root views baseline charge.txt] charge]
    set descriptions [dict create]
    foreach name $names {
        dict set descriptions $name [::harc::describe::load [file join $root cells $name.tcl]]
        foreach {records what} [list $studies "glitch study" $charges "charge search" \
                $baseStudies "shipped-gate glitch study" $baseCharges "shipped-gate charge search"] {
            set cell [expr {[string match shipped* $what] ? "${name}_BASE" : $name}]
            if {$cell ni [cells $records]} {
                error "hardening: no $what of $cell"
            }
        }
    }
    set keep [lmap record $studies {expr {[dict get $record cell] in $names ? $record : [continue]}}]
    return [dict create studies $keep charges $charges base_studies $baseStudies base_charges $baseCharges \
        descriptions $descriptions \
        rules [rules [file join $root build hardening rules.txt] $names] \
        sources [dict create \
            glitch "the committed reference views/hardening/glitch.txt ([generator [file join $root views hardening glitch.txt]]),\
                each critical width run again either side and each frontier walked again by make hardening$at" \
            charge "the committed reference views/hardening/charge.txt ([generator [file join $root views hardening charge.txt]]),\
                each bracket run again at both ends by make hardening$at" \
            base_glitch "the committed reference views/baseline/glitch.txt (make update-baseline-hardening)" \
            base_charge "the committed reference views/baseline/charge.txt (make update-baseline-hardening)" \
            rules "scripts/check_hardening.tcl (make hardening-rules)$at"]]
}


# the command and commit that the first line of a generated file names
proc ::harc::hardening::generator {path} {
    if {[catch {open $path} channel]} {
        error "hardening: $path cannot be read"
    }
    set first [gets $channel]
    close $channel
    if {![regexp {generated by (.+); do not edit$} $first -> command]} {
        error "hardening: the first line of $path does not name its generator"
    }
    return $command
}

# Rows {cell rule measured limit verdict} of the rules report for the
# named cells; every cell must have its rows, and every verdict must be
# pass or n/a.
proc ::harc::hardening::rules {path names} {
    if {[catch {open $path} channel]} {
        error "hardening: rules report $path cannot be read"
    }
    set text [::read $channel]
    close $channel
    set rows {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line] || [regexp {^[0-9]+ rows, [0-9]+ failed$} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S(?:\S| (?! ))*} $line]
        if {!$header} {
            if {[lrange $fields 0 4] ne {cell rule measured limit verdict}} {
                error "hardening: $path line $number is not the rules header"
            }
            set header 1
            continue
        }
        if {[llength $fields] < 5} {
            error "hardening: $path line $number is not a rules row"
        }
        lassign $fields cell rule measured limit verdict
        if {$verdict ni {pass n/a}} {
            error "hardening: $cell fails $rule in $path ($measured against $limit)"
        }
        if {$verdict eq "n/a"} {
            set verdict "n/a, [lindex $fields 5]"
        }
        lappend rows [list $cell $rule $measured $limit $verdict]
    }
    foreach name $names {
        if {![llength [lsearch -all -index 0 -exact $rows $name]]} {
            error "hardening: $path has no rule of $name"
        }
    }
    return [lmap row $rows {expr {[lindex $row 0] in $names ? $row : [continue]}}]
}
