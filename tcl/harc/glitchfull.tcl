namespace eval ::harc::glitchfull {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # height rows in one shard
    variable rows {full 1 frontier 30}

    variable kinds {full frontier}
    variable describing {kind name study cell corner label input direction held vdd base output
        steps widths deck netlist}
}

if {[info commands ::harc::glitch::simulate] eq ""} {
    source [file join [file dirname [info script]] glitch.tcl]
}

# grid

proc ::harc::glitchfull::checkKind {kind} {
    variable kinds
    if {$kind ni $kinds} {
        error "glitchfull: unknown grid '$kind', expected [join $kinds { or }]"
    }
}

proc ::harc::glitchfull::whole {what value {least 1}} {
    if {![string is digit -strict $value] || [scan $value %d] < $least} {
        error "glitchfull: $what '$value' is not a whole number of at least $least"
    }
    return [scan $value %d]
}

# -heights picks rows of the grid, every row when empty
proc ::harc::glitchfull::gridOptions {kind} {
    variable rows
    set full $::harc::glitch::full
    return [dict create -steps [dict get $full heights] -heights {} -rows [dict get $rows $kind] \
        -widths [dict create from [dict get $full from] to [dict get $full to] step 1]]
}

proc ::harc::glitchfull::settings {kind args} {
    checkKind $kind
    set options [::harc::spice::readOptions "glitchfull settings" $args [gridOptions $kind]]

    set steps [whole "height steps" [dict get $options -steps]]
    set perShard [whole "rows in a shard" [dict get $options -rows]]
    set widths [dict get $options -widths]
    if {[catch {dict size $widths}] || [lsort [dict keys $widths]] ne {from step to}} {
        error "glitchfull: widths '$widths' must give exactly from, to and step"
    }
    set from [whole "width from" [dict get $widths from]]
    set to [whole "width to" [dict get $widths to] $from]
    set step [whole "width step" [dict get $widths step]]
    if {$kind eq "frontier" && $step != 1} {
        error "glitchfull: the frontier bisects to 1 ps, so its width step cannot be $step"
    }
    set heights [dict get $options -heights]
    if {![llength $heights]} {
        for {set index 1} {$index <= $steps} {incr index} {
            lappend heights $index
        }
    }
    set heights [lmap height $heights {whole "height step" $height}]
    foreach height $heights {
        if {$height > $steps} {
            error "glitchfull: height step $height is above the $steps steps of the grid"
        }
    }
    if {[llength [lsort -unique -integer $heights]] != [llength $heights]} {
        error "glitchfull: height steps '$heights' name a step twice"
    }
    return [dict create steps $steps heights [lsort -integer $heights] rows $perShard \
        widths [dict create from $from to $to step $step]]
}

proc ::harc::glitchfull::widthList {widths} {
    set found {}
    for {set width [dict get $widths from]} {$width <= [dict get $widths to]} {incr width [dict get $widths step]} {
        lappend found $width
    }
    return $found
}

proc ::harc::glitchfull::studyName {cell corner plan} {
    return [join [list [dict get $cell name] $corner [dict get $plan label] [dict get $plan input]] -]
}

# shards of one study, with {step width} runs or height steps
proc ::harc::glitchfull::shards {kind study settings} {
    checkKind $kind
    set heights [dict get $settings heights]
    set perShard [dict get $settings rows]
    set widths [widthList [dict get $settings widths]]
    set found {}
    for {set at 0} {$at < [llength $heights]} {incr at $perShard} {
        set chunk [lrange $heights $at [expr {$at + $perShard - 1}]]
        set name [format %s-h%03d $study [lindex $chunk 0]]
        if {[llength $chunk] > 1} {
            append name [format -%03d [lindex $chunk end]]
        }
        if {$kind eq "full"} {
            set runs {}
            foreach height $chunk {
                foreach width $widths {
                    lappend runs [list $height $width]
                }
            }
        } else {
            set runs $chunk
        }
        lappend found [dict create name $name rows $chunk runs $runs]
    }
    return $found
}

# files

proc ::harc::glitchfull::readText {path} {
    if {[catch {open $path} channel]} {
        error "glitchfull: $path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Writes through a temporary name and a rename, so that a reader never
# sees half a file.
proc ::harc::glitchfull::writeAtomic {path text} {
    set temporary $path.tmp-[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# A file is only written when it changed, so that make keeps the
# results of a shard whose deck and runs are the same.
proc ::harc::glitchfull::update {path text} {
    if {[file exists $path] && ![catch {readText $path} old] && $old eq $text} {
        return 0
    }
    writeAtomic $path $text
    return 1
}

# key value lines after an optional comment line
proc ::harc::glitchfull::readPairs {path} {
    set found [dict create]
    set lineNumber 0
    foreach line [split [readText $path] \n] {
        incr lineNumber
        if {$line eq "" || ($lineNumber == 1 && [string index $line 0] eq "#")} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "glitchfull: $path line $lineNumber is not a key and a value: $line"
        }
        lassign $line key value
        if {[dict exists $found $key]} {
            error "glitchfull: $path line $lineNumber sets $key again"
        }
        dict set found $key $value
    }
    return $found
}

proc ::harc::glitchfull::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# plan

# The deck names its netlist by the copy in the shard folder, relative
# to it, so that the folder can be moved or shipped to another host.
proc ::harc::glitchfull::writeShard {dir kind shard description cell corner plan netlist limits} {
    file mkdir $dir
    set netlistName [file tail $netlist]
    set changed [update [file join $dir $netlistName] [readText $netlist]]
    set here [pwd]
    cd $dir
    try {
        set deck [::harc::glitch::deck $cell $corner $plan $netlistName $limits]
    } finally {
        cd $here
    }
    incr changed [update [file join $dir glitch.cir] $deck]

    # the command line is left out, so that planning other cells or
    # corners does not touch the shards already run
    set lines [list "# generated by tclsh scripts/glitch_shards.tcl; do not edit"]
    dict for {key value} [dict merge $description [dict create kind $kind name [dict get $shard name] \
            deck glitch.cir netlist $netlistName]] {
        lappend lines [list $key $value]
    }
    incr changed [update [file join $dir shard.txt] [join $lines \n]\n]
    incr changed [update [file join $dir runs.txt] [join [dict get $shard runs] \n]\n]

    # a result of other runs or another deck is stale
    if {$changed} {
        foreach stale [glob -nocomplain -directory $dir result.txt error.txt ngspice*.log ngspice*.log.gz] {
            file delete $stale
        }
    }
    return $changed
}

# shards, list and make fragment of a grid
proc ::harc::glitchfull::plan {kind cells corners args} {
    variable root
    checkKind $kind
    set own [dict create -out [file join $root build hardening $kind] -limits "" \
        -descriptions [file join $root cells] -extracted [file join $root build extracted] \
        -generator "tclsh scripts/glitch_shards.tcl $kind"]
    set options [::harc::spice::readOptions "glitchfull plan" $args [dict merge [gridOptions $kind] $own]]
    set settings [settings $kind {*}[dict remove $options {*}[dict keys $own]]]
    set out [file normalize [dict get $options -out]]
    set limits [dict get $options -limits]
    set generator [dict get $options -generator]
    if {![llength $cells]} {
        error "glitchfull: no cell to plan"
    }
    if {![llength $corners]} {
        set corners [dict keys [::harc::glitch::corners $limits]]
    }

    set folders {}
    set count 0
    set written 0
    set runs 0
    foreach name $cells {
        set cell [::harc::describe::load [file join [dict get $options -descriptions] $name.tcl]]
        set netlist [file join [dict get $options -extracted] $name.spice]
        if {![file readable $netlist]} {
            error "glitchfull: $netlist is missing; make it with signoff extract signoff/harc.toml $name"
        }
        foreach corner $corners {
            ::harc::glitch::corner $corner $limits
            foreach plan [::harc::glitch::plan $cell] {
                set study [studyName $cell $corner $plan]
                set context [::harc::glitch::context $cell $corner $plan $limits]
                set description [dict create study $study cell $name corner $corner \
                    label [dict get $plan label] input [dict get $plan input] \
                    direction [dict get $plan direction] held [dict get $plan held] \
                    vdd [dict get $context vdd] base [dict get $context base] \
                    output [dict get $context output] steps [dict get $settings steps] \
                    widths [dict get $settings widths]]
                foreach shard [shards $kind $study $settings] {
                    set dir [file join $out shards [dict get $shard name]]
                    if {[writeShard $dir $kind $shard $description $cell $corner $plan $netlist $limits]} {
                        incr written
                    }
                    lappend folders [relative $dir]
                    incr count
                    incr runs [llength [dict get $shard runs]]
                }
            }
        }
    }

    update [file join $out shards.txt] [join $folders \n]\n
    set lines [list "# generated by $generator; do not edit" \
        "export PDK := ihp-sg13g2" ".DELETE_ON_ERROR:" ".PHONY: all" "" "all: \\"]
    foreach folder [lrange $folders 0 end-1] {
        lappend lines "\t$folder/result.txt \\"
    }
    lappend lines "\t[lindex $folders end]/result.txt" "" \
        "%/result.txt: %/glitch.cir %/runs.txt %/shard.txt" \
        "\ttclsh [relative [file join $root scripts glitch_shard.tcl]] \$*"
    update [file join $out shards.mk] [join $lines \n]\n
    return [dict create shards $count written $written runs $runs out $out]
}

# shard runs

proc ::harc::glitchfull::readShard {dir} {
    variable describing
    set path [file join $dir shard.txt]
    if {![file exists $path]} {
        error "glitchfull: $dir has no shard.txt, so it is not a shard"
    }
    set shard [readPairs $path]
    foreach key $describing {
        if {![dict exists $shard $key]} {
            error "glitchfull: $path has no $key"
        }
    }
    checkKind [dict get $shard kind]
    set steps [whole "height steps of $path" [dict get $shard steps]]
    set widths [dict get $shard widths]
    set from [whole "width from of $path" [dict get $widths from]]
    set to [whole "width to of $path" [dict get $widths to] $from]
    whole "width step of $path" [dict get $widths step]

    set runs {}
    set path [file join $dir runs.txt]
    set lineNumber 0
    foreach line [split [string trimright [readText $path] \n] \n] {
        incr lineNumber
        set fields [expr {[string is list $line] ? $line : {}}]
        if {[dict get $shard kind] eq "full"} {
            set good [expr {[llength $fields] == 2 && [string is digit -strict [lindex $fields 0]]
                && [string is digit -strict [lindex $fields 1]]}]
        } else {
            set good [expr {[llength $fields] == 1 && [string is digit -strict $fields]}]
        }
        if {!$good || [lindex $fields 0] < 1 || [lindex $fields 0] > $steps} {
            error "glitchfull: $path line $lineNumber is not a run of this shard: $line"
        }
        lappend runs [lmap field $fields {scan $field %d}]
    }
    if {![llength $runs]} {
        error "glitchfull: $path lists no run"
    }
    if {[llength [lsort -unique $runs]] != [llength $runs]} {
        error "glitchfull: $path lists a run twice"
    }
    dict set shard runs $runs
    dict set shard dir [file normalize $dir]
    return $shard
}

proc ::harc::glitchfull::current {dir} {
    set result [file join $dir result.txt]
    if {![file exists $result]} {
        return 0
    }
    foreach part {glitch.cir runs.txt shard.txt} {
        if {[file mtime [file join $dir $part]] > [file mtime $result]} {
            return 0
        }
    }
    return 1
}

proc ::harc::glitchfull::oneLine {message} {
    return [string map {\n " / "} [string trim $message]]
}

# A session that failed a run is stopped and started again, because a run
# that did not converge can leave ngspice in a state the next run would
# inherit. Its log is kept under a numbered name, since a start truncates
# the log.
proc ::harc::glitchfull::restart {sessionName shard restarts} {
    upvar 1 $sessionName session
    set dir [dict get $shard dir]
    catch {::harc::spice::stop $session}
    set log [file join $dir ngspice.log]
    if {[file exists $log]} {
        file rename -force $log [file join $dir ngspice-$restarts.log]
    }
    set session [::harc::spice::start [file join $dir [dict get $shard deck]] -dir $dir]
}

# The failed probe of a bisection is the first width that a replay of
# its recorded runs asks for and does not find.
proc ::harc::glitchfull::failedWidth {record from count} {
    set outcomes [dict create]
    foreach row $record {
        dict set outcomes [lindex $row 1] [lindex $row 2]
    }
    if {[catch {
        ::harc::glitch::bisect $count [list apply {{outcomes from index} {
            set width [expr {$from + $index - 1}]
            if {![dict exists $outcomes $width]} {
                return -code error -errorcode {HARC UNRECORDED} $width
            }
            return [dict get $outcomes $width]
        }} $outcomes $from]
    } width options] && [dict get $options -errorcode] eq {HARC UNRECORDED}} {
        return $width
    }
    error "glitchfull: the failed run of a width search is not found among its recorded runs"
}

proc ::harc::glitchfull::runLine {step row} {
    lassign $row height width upset late far
    return [list run $step $width [expr {$upset ? "upset" : "clear"}] $late $far]
}

# A failed run is written as failed and the shard goes on. A shard that
# cannot run leaves error.txt and no result.
proc ::harc::glitchfull::run {dir args} {
    set options [::harc::spice::readOptions "glitchfull run" $args \
        [dict create -force 0 -generator "tclsh scripts/glitch_shard.tcl $dir"]]
    set dir [file normalize $dir]
    set errorPath [file join $dir error.txt]
    try {
        set shard [readShard $dir]
        foreach part [list [dict get $shard deck] [dict get $shard netlist]] {
            if {![file readable [file join $dir $part]]} {
                error "glitchfull: shard $dir has no $part"
            }
        }
        if {![dict get $options -force] && [current $dir]} {
            return [dict create status current runs 0 failed 0]
        }
        file delete $errorPath
        set result [runShard $shard [dict get $options -generator]]
    } on error {message} {
        catch {writeAtomic $errorPath [oneLine $message]\n}
        return -code error $message
    }
    return $result
}

proc ::harc::glitchfull::runShard {shard generator} {
    set dir [dict get $shard dir]
    set context [dict create vdd [dict get $shard vdd] base [dict get $shard base] \
        output [dict get $shard output] held [dict get $shard held]]
    set steps [dict get $shard steps]
    set vdd [dict get $shard vdd]
    set lines [list "# generated by $generator; do not edit" \
        [list shard [dict get $shard name] kind [dict get $shard kind]]]
    set runs 0
    set failed 0
    set restarts 0
    set saved $::harc::glitch::widths
    set session [::harc::spice::start [file join $dir [dict get $shard deck]] -dir $dir]
    try {
        if {[dict get $shard kind] eq "full"} {
            foreach pair [dict get $shard runs] {
                lassign $pair step width
                set height [::harc::glitch::height $step $steps $vdd]
                set record {}
                incr runs
                if {[catch {::harc::glitch::probe session $context record $height $width} message]} {
                    lappend lines [list run $step $width failed [oneLine $message]]
                    incr failed
                    restart session $shard [incr restarts]
                } else {
                    lappend lines [runLine $step [lindex $record end]]
                }
            }
        } else {
            set widths [dict get $shard widths]
            set ::harc::glitch::widths [dict create from [dict get $widths from] to [dict get $widths to]]
            set count [expr {[dict get $widths to] - [dict get $widths from] + 1}]
            set found {}
            foreach step [dict get $shard runs] {
                set record {}
                set height [::harc::glitch::height $step $steps $vdd]
                if {[catch {::harc::glitch::criticalWidth session $context record $height} width]} {
                    set message $width
                    set width failed
                }
                foreach row $record {
                    lappend lines [runLine $step $row]
                }
                incr runs [llength $record]
                if {$width eq "failed"} {
                    lappend lines [list run $step [failedWidth $record [dict get $widths from] $count] \
                        failed [oneLine $message]]
                    incr runs
                    incr failed
                    restart session $shard [incr restarts]
                }
                lappend found [list frontier $step $width]
            }
            lappend lines {*}$found
        }
    } finally {
        set ::harc::glitch::widths $saved
        catch {::harc::spice::stop $session}
    }
    lappend lines [list end $runs]
    writeAtomic [file join $dir result.txt] [join $lines \n]\n

    # the logs of a clean shard are only kept compressed
    if {!$failed} {
        catch {exec gzip -f [file join $dir ngspice.log]}
    }
    return [dict create status ran runs $runs failed $failed]
}

# results

proc ::harc::glitchfull::garbled {path lineNumber what line} {
    error "glitchfull: $path line $lineNumber is garbled ($what): $line"
}

# A frontier width must be borne out by the search's own runs: an upset
# at it and a clear run one below it, or a clear run at the widest
# width for none.
proc ::harc::glitchfull::readResult {shard} {
    set path [file join [dict get $shard dir] result.txt]
    set text [readText $path]
    if {![string length $text] || [string index $text end] ne "\n"} {
        error "glitchfull: $path does not end with a whole line, so it was cut short"
    }
    set lines [split [string range $text 0 end-1] \n]
    set kind [dict get $shard kind]
    set steps [lsort -unique -integer [lmap entry [dict get $shard runs] {lindex $entry 0}]]
    set widths [dict get $shard widths]
    set rows [dict create]
    set failures {}
    set frontier [dict create]
    set runs 0
    set ended 0
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {$lineNumber == 1} {
            if {[string index $line 0] ne "#"} {
                garbled $path $lineNumber "no generator line" $line
            }
            continue
        }
        if {$ended} {
            garbled $path $lineNumber "after the end line" $line
        }
        if {![string is list $line] || ![llength $line]} {
            garbled $path $lineNumber "not a list" $line
        }
        if {($lineNumber == 2) != ([lindex $line 0] eq "shard")} {
            garbled $path $lineNumber "the shard line must come second, once" $line
        }
        switch -- [lindex $line 0] {
            shard {
                if {$line ne [list shard [dict get $shard name] kind $kind]} {
                    garbled $path $lineNumber "not the shard line of [dict get $shard name] ($kind)" $line
                }
            }
            run {
                lassign $line -> step width outcome
                if {![string is digit -strict $step] || ![string is digit -strict $width]
                        || [scan $step %d] ni $steps} {
                    garbled $path $lineNumber "no height step of this shard and whole width" $line
                }
                set step [scan $step %d]
                set width [scan $width %d]
                switch -- $outcome {
                    upset - clear {
                        if {[llength $line] != 6 || ![string is double -strict [lindex $line 4]]
                                || ![string is double -strict [lindex $line 5]]} {
                            garbled $path $lineNumber "a run needs its late and far voltages" $line
                        }
                    }
                    failed {
                        if {[llength $line] != 5} {
                            garbled $path $lineNumber "a failed run needs one message" $line
                        }
                        lappend failures [list $step $width [lindex $line 4]]
                    }
                    default {
                        garbled $path $lineNumber "outcome is not upset, clear or failed" $line
                    }
                }
                if {[dict exists $rows $step $width]} {
                    garbled $path $lineNumber "run given twice" $line
                }
                dict set rows $step $width $outcome
                incr runs
            }
            frontier {
                lassign $line -> step width
                if {$kind ne "frontier" || [llength $line] != 3 || ![string is digit -strict $step]
                        || [scan $step %d] ni $steps || [dict exists $frontier [scan $step %d]]} {
                    garbled $path $lineNumber "no search of this shard" $line
                }
                if {$width ni {none failed} && ![string is digit -strict $width]} {
                    garbled $path $lineNumber "width is not whole, none or failed" $line
                }
                dict set frontier [scan $step %d] [expr {[string is digit $width] ? [scan $width %d] : $width}]
            }
            end {
                if {[llength $line] != 2 || $line ne [list end $runs]} {
                    garbled $path $lineNumber "end line does not count the $runs runs" $line
                }
                set ended 1
            }
            default {
                garbled $path $lineNumber "unknown line" $line
            }
        }
    }
    if {!$ended} {
        error "glitchfull: $path has no end line, so it was cut short"
    }

    if {$kind eq "full"} {
        set expected [lsort [dict get $shard runs]]
        set given {}
        dict for {step row} $rows {
            foreach width [dict keys $row] {
                lappend given [list $step $width]
            }
        }
        if {[lsort $given] ne $expected} {
            error "glitchfull: $path does not hold exactly the [llength $expected] runs of its shard"
        }
    } else {
        if {[lsort -integer [dict keys $frontier]] ne $steps} {
            error "glitchfull: $path does not hold one search for each height of its shard"
        }
        dict for {step width} $frontier {
            set row [expr {[dict exists $rows $step] ? [dict get $rows $step] : {}}]
            set ran [lmap {probe outcome} $row {set probe}]
            if {$width eq "failed"} {
                set good [expr {"failed" in [dict values $row]}]
            } elseif {$width eq "none"} {
                set good [expr {[dict exists $row [dict get $widths to]]
                    && [dict get $row [dict get $widths to]] eq "clear"}]
            } else {
                set below [expr {$width - 1}]
                set good [expr {[dict exists $row $width] && [dict get $row $width] eq "upset"
                    && ($width == [dict get $widths from]
                        || ([dict exists $row $below] && [dict get $row $below] eq "clear"))}]
            }
            if {!$good || [llength $ran] == 0} {
                error "glitchfull: $path gives the frontier at height step $step as $width, which its own runs do not bear out"
            }
        }
    }
    return [dict create rows $rows frontier $frontier failures $failures runs $runs]
}

# merge

proc ::harc::glitchfull::studyKeys {} {
    return {cell corner label input direction vdd steps widths}
}

# shards of a list by study: result, failed or missing
proc ::harc::glitchfull::collect {dir} {
    set list [file join $dir shards.txt]
    if {![file exists $list]} {
        error "glitchfull: $list does not exist; plan the shards first"
    }
    set studies [dict create]
    set lost {}
    set listed 0
    set finished 0
    foreach line [split [readText $list] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        incr listed
        set name [file tail $line]
        set shardDir [file join $dir shards $name]
        if {![file exists [file join $shardDir shard.txt]]} {
            lappend lost $name
            continue
        }
        set shard [readShard $shardDir]
        if {[dict get $shard name] ne $name} {
            error "glitchfull: [file join $shardDir shard.txt] names the shard [dict get $shard name], not $name"
        }
        set study [dict get $shard study]
        if {![dict exists $studies $study]} {
            set entry [dict create]
            foreach key [studyKeys] {
                dict set entry $key [dict get $shard $key]
            }
            dict set entry kind [dict get $shard kind]
            dict set studies $study [dict merge $entry [dict create rows {} frontier {} \
                failed_runs {} failed_shards {} missing {}]]
        }
        foreach key [concat kind [studyKeys]] {
            if {[dict get $studies $study $key] ne [dict get $shard $key]} {
                error "glitchfull: shard $name gives $key as [dict get $shard $key], another shard of $study\
                    [dict get $studies $study $key]"
            }
        }
        if {[file exists [file join $shardDir result.txt]]} {
            set result [readResult $shard]
            incr finished
            dict update studies $study entry {
                dict set entry rows [dict merge [dict get $entry rows] [dict get $result rows]]
                dict set entry frontier [dict merge [dict get $entry frontier] [dict get $result frontier]]
                dict lappend entry failed_runs {*}[dict get $result failures]
            }
        } elseif {[file exists [file join $shardDir error.txt]]} {
            dict update studies $study entry {
                dict lappend entry failed_shards [list $name [string trim [readText [file join $shardDir error.txt]]]]
            }
        } else {
            dict update studies $study entry {
                dict lappend entry missing $name
            }
        }
    }
    return [dict create studies $studies lost $lost listed $listed finished $finished]
}

# least upsetting widths and non-monotone rows
proc ::harc::glitchfull::gridFrontier {rows} {
    set frontier [dict create]
    set nonmonotone {}
    foreach step [lsort -integer [dict keys $rows]] {
        set row [dict get $rows $step]
        if {"failed" in [dict values $row]} {
            continue
        }
        set least none
        set clear {}
        foreach width [lsort -integer [dict keys $row]] {
            set outcome [dict get $row $width]
            if {$outcome eq "upset" && $least eq "none"} {
                set least $width
            } elseif {$outcome eq "clear" && $least ne "none"} {
                lappend clear $width
            }
        }
        dict set frontier $step $least
        if {[llength $clear]} {
            lappend nonmonotone [list $step $least $clear]
        }
    }
    return [list $frontier $nonmonotone]
}

# A frontier width agrees with a full-grid row when it lies above the
# widest clear run below the least upset and at or below that upset. At
# 1 ps steps this is equality. none stands one past the searched widths.
proc ::harc::glitchfull::agrees {row width widths} {
    set least ""
    foreach probe [lsort -integer [dict keys $row]] {
        if {[dict get $row $probe] eq "upset"} {
            set least $probe
            break
        }
    }
    set below ""
    foreach probe [lsort -integer [dict keys $row]] {
        if {[dict get $row $probe] eq "clear" && ($least eq "" || $probe < $least)} {
            set below $probe
        }
    }
    if {$width eq "none"} {
        set width [expr {[dict get $widths to] + 1}]
    }
    return [expr {($below eq "" || $below < $width) && ($least eq "" || $width <= $least)}]
}

# critical height step: the least step that upsets at some width, known
# only when every lower step ran
proc ::harc::glitchfull::criticalHeight {frontier steps} {
    for {set step 1} {$step <= $steps} {incr step} {
        if {![dict exists $frontier $step]} {
            return unknown
        }
        if {[dict get $frontier $step] ne "none"} {
            return $step
        }
    }
    return none
}

# merge of a grid, checked against the other grid where it ran
proc ::harc::glitchfull::merge {kind args} {
    variable root
    checkKind $kind
    set options [::harc::spice::readOptions "glitchfull merge" $args \
        [dict create -root [file join $root build hardening]]]
    set base [dict get $options -root]
    set other [expr {$kind eq "full" ? "frontier" : "full"}]
    set collected [collect [file join $base $kind]]
    set against [dict create studies {}]
    if {[file exists [file join $base $other shards.txt]]} {
        set against [collect [file join $base $other]]
    }

    set summary [dict create listed [dict get $collected listed] finished [dict get $collected finished] \
        missing [llength [dict get $collected lost]] failed_shards 0 failed_runs 0 nonmonotone 0 \
        disagree 0 compared 0]
    set merged {}
    dict for {name study} [dict get $collected studies] {
        set steps [dict get $study steps]
        set widths [dict get $study widths]
        if {$kind eq "full"} {
            lassign [gridFrontier [dict get $study rows]] values nonmonotone
            set grid [dict get $study rows]
            set search {}
        } else {
            set values [dict filter [dict get $study frontier] script {step width} {
                expr {$width ne "failed"}
            }]
            set nonmonotone {}
            set grid {}
            set search $values
        }

        # the other grid of the same study
        set compared 0
        set disagree {}
        if {[dict exists $against studies $name]} {
            set twin [dict get $against studies $name]
            if {$kind eq "full"} {
                set search [dict get $twin frontier]
                set searchWidths [dict get $twin widths]
            } else {
                set grid [dict get $twin rows]
                set searchWidths $widths
            }
            if {[dict get $twin steps] == $steps && [dict get $twin vdd] == [dict get $study vdd]} {
                foreach step [lsort -integer [dict keys $search]] {
                    set width [dict get $search $step]
                    if {$width eq "failed" || ![dict exists $grid $step]
                            || "failed" in [dict values [dict get $grid $step]]} {
                        continue
                    }
                    incr compared
                    if {![agrees [dict get $grid $step] $width $searchWidths]} {
                        lassign [gridFrontier [dict create $step [dict get $grid $step]]] least
                        lappend disagree [list $step [dict get $least $step] $width]
                    }
                }
            }
        }

        set top [expr {[dict exists $values $steps] ? [dict get $values $steps] : "unknown"}]
        set entry [dict create]
        foreach key {cell corner label input direction vdd steps widths} {
            dict set entry $key [dict get $study $key]
        }
        set ordered {}
        foreach step [lsort -integer [dict keys $values]] {
            lappend ordered $step [dict get $values $step]
        }
        dict set entry frontier $ordered
        dict set entry critical_width $top
        dict set entry critical_height_step [criticalHeight $values $steps]
        set missing [dict get $study missing]
        set failedShards [dict get $study failed_shards]
        set failedRuns [lsort -index 0 -integer [dict get $study failed_runs]]
        dict set entry missing $missing
        dict set entry failed_shards $failedShards
        dict set entry failed_runs $failedRuns
        dict set entry nonmonotone $nonmonotone
        dict set entry disagree $disagree
        dict set entry compared $compared
        lappend merged $entry

        dict incr summary missing [llength $missing]
        dict incr summary failed_shards [llength $failedShards]
        dict incr summary failed_runs [llength $failedRuns]
        dict incr summary nonmonotone [llength $nonmonotone]
        dict incr summary disagree [llength $disagree]
        dict incr summary compared $compared
    }
    return [dict create studies $merged summary $summary lost [dict get $collected lost]]
}

proc ::harc::glitchfull::clean {summary} {
    foreach key {missing failed_shards failed_runs nonmonotone disagree} {
        if {[dict get $summary $key]} {
            return 0
        }
    }
    return 1
}

proc ::harc::glitchfull::mergedText {merged generator} {
    set lines [list "# generated by $generator; do not edit"]
    foreach study [dict get $merged studies] {
        lappend lines [list study $study]
    }
    if {[llength [dict get $merged lost]]} {
        lappend lines [list lost [dict get $merged lost]]
    }
    lappend lines [list summary [dict get $merged summary]]
    return [join $lines \n]\n
}
