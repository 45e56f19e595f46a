package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::glitchfull_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases glitchfull]
    variable work [file join $root build tests glitchfull-[pid]]
    variable study C2_X1-typ_1p20V_25C-100-B
}
source [file join $::glitchfull_test::root tcl harc glitchfull.tcl]
file delete -force $::glitchfull_test::work
file mkdir $::glitchfull_test::work

# A copy of the base case with changes: a pair of a path in the copy
# and a variant file to put there, or delete and a path.
proc ::glitchfull_test::copy {name args} {
    variable cases
    variable work
    set target [file join $work $name]
    file delete -force $target
    file copy [file join $cases base] $target
    foreach {path variant} $args {
        if {$path eq "delete"} {
            file delete [file join $target $variant]
        } else {
            file copy -force [file join $cases variants $variant] [file join $target $path]
        }
    }
    return $target
}

proc ::glitchfull_test::full {height} {
    variable study
    return [format full/shards/%s-h%03d/result.txt $study $height]
}

proc ::glitchfull_test::frontier {} {
    variable study
    return frontier/shards/$study-h001-003/result.txt
}

# the merge of one study, without its description
proc ::glitchfull_test::merged {base kind} {
    set merged [::harc::glitchfull::merge $kind -root $base]
    set study [lindex [dict get $merged studies] 0]
    return [dict remove $study cell corner label input direction vdd steps widths]
}

# Variables are restored one by one, because after array unset the env
# array no longer reaches the processes that exec starts.
proc ::glitchfull_test::environment {changes body} {
    set saved {}
    foreach {name value} $changes {
        if {[info exists ::env($name)]} {
            dict set saved $name [list 1 $::env($name)]
        } else {
            dict set saved $name [list 0 {}]
        }
        set ::env($name) $value
    }
    catch {uplevel 1 $body} result options
    dict for {name state} $saved {
        lassign $state existed value
        if {$existed} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# planning

test glitchfull-plan-1 {the full grid is 240 heights by 200 widths, one row a shard; the frontier takes 30 rows} -body {
    set full [::harc::glitchfull::settings full]
    set frontier [::harc::glitchfull::settings frontier]
    list [dict get $full steps] [llength [dict get $full heights]] [dict get $full rows] \
        [dict get $full widths] [dict get $frontier rows] [dict get $frontier widths]
} -result {240 240 1 {from 1 to 200 step 1} 30 {from 1 to 200 step 1}}

test glitchfull-plan-2 {the full grid of C2_X1 at typ is 960 shards, and every run is in exactly one} -body {
    set cell [::harc::describe::load [file join $::glitchfull_test::root cells C2_X1.tcl]]
    set settings [::harc::glitchfull::settings full]
    set shards 0
    set sizes {}
    set names {}
    set runs {}
    foreach plan [::harc::glitch::plan $cell] {
        set study [::harc::glitchfull::studyName $cell typ_1p20V_25C $plan]
        foreach shard [::harc::glitchfull::shards full $study $settings] {
            incr shards
            lappend names [dict get $shard name]
            dict set sizes [llength [dict get $shard runs]] 1
            foreach run [dict get $shard runs] {
                lappend runs [list $study {*}$run]
            }
        }
    }
    list $shards [llength [lsort -unique $names]] [dict keys $sizes] [llength $runs] \
        [llength [lsort -unique $runs]] [lindex [lsort -dictionary $names] 0]
} -result {960 960 200 192000 192000 C2_X1-typ_1p20V_25C-010-A-h001}

test glitchfull-plan-3 {the frontier of C2_X1 at typ is 32 shards, and every height is searched in exactly one} -body {
    set cell [::harc::describe::load [file join $::glitchfull_test::root cells C2_X1.tcl]]
    set settings [::harc::glitchfull::settings frontier]
    set names {}
    set heights {}
    foreach plan [::harc::glitch::plan $cell] {
        set study [::harc::glitchfull::studyName $cell typ_1p20V_25C $plan]
        foreach shard [::harc::glitchfull::shards frontier $study $settings] {
            lappend names [dict get $shard name]
            foreach height [dict get $shard runs] {
                lappend heights [list $study $height]
            }
        }
    }
    list [llength $names] [llength $heights] [llength [lsort -unique $heights]] \
        [lindex [lsort -dictionary $names] end]
} -result {32 960 960 C2_X1-typ_1p20V_25C-101-A-h211-240}

test glitchfull-plan-4 {a band of rows splits into shards named by their first and last step} -body {
    set settings [::harc::glitchfull::settings full -heights {99 97 98} -rows 2 -widths {from 1 to 3 step 1}]
    lmap shard [::harc::glitchfull::shards full S $settings] {
        list [dict get $shard name] [dict get $shard runs]
    }
} -result {{S-h097-098 {{97 1} {97 2} {97 3} {98 1} {98 2} {98 3}}} {S-h099 {{99 1} {99 2} {99 3}}}}

test glitchfull-plan-5 {grids past their limits are refused} -body {
    set outcomes {}
    foreach {kind options} {
        full {-heights {240}}
        full {-heights {241}}
        full {-heights {0}}
        full {-heights {5 5}}
        full {-widths {from 3 to 3 step 1}}
        full {-widths {from 3 to 2 step 1}}
        full {-widths {from 1 to 3}}
        frontier {-widths {from 1 to 200 step 2}}
        full {-rows 0}
        full {-height 1}
    } {
        lappend outcomes [catch {::harc::glitchfull::settings $kind {*}$options}]
    }
    set outcomes
} -result {0 1 1 1 0 1 1 1 1 1}

test glitchfull-plan-6 {written shards stand alone, planning again keeps them, and a changed plan drops their stale results} -body {
    set out [file join $::glitchfull_test::work plan]
    set grid {-steps 2 -rows 2 -widths {from 1 to 199 step 99}}
    set planned [::harc::glitchfull::plan full C2_X1 typ_1p20V_25C -out $out {*}$grid]
    set folders [split [string trim [::harc::glitchfull::readText [file join $out shards.txt]]] \n]
    set dir [file join $::glitchfull_test::root [lindex $folders 2]]
    set deck [::harc::glitchfull::readText [file join $dir glitch.cir]]
    set copied [expr {[::harc::glitchfull::readText [file join $dir C2_X1.spice]] eq
        [::harc::glitchfull::readText [file join $::glitchfull_test::root build extracted C2_X1.spice]]}]
    set make [::harc::glitchfull::readText [file join $out shards.mk]]
    set again [::harc::glitchfull::plan full C2_X1 typ_1p20V_25C -out $out {*}$grid -generator other]
    ::harc::glitchfull::writeAtomic [file join $dir result.txt] "kept\n"
    ::harc::glitchfull::plan full C2_X1 typ_1p20V_25C -out $out {*}$grid
    set kept [file exists [file join $dir result.txt]]
    ::harc::glitchfull::plan full C2_X1 typ_1p20V_25C -out $out -steps 2 -rows 2 -widths {from 1 to 199 step 98}
    list [dict get $planned shards] [dict get $planned runs] [dict get $again written] [llength $folders] \
        [file tail $dir] [regexp -line {^\.include C2_X1\.spice$} $deck] $copied \
        [regexp -all {/result\.txt} $make] [regexp {tclsh scripts/glitch_shard.tcl \$\*} $make] \
        $kept [file exists [file join $dir result.txt]] \
        [::harc::glitchfull::readText [file join $dir runs.txt]]
} -result {4 24 0 4 C2_X1-typ_1p20V_25C-100-B-h001-002 1 1 5 1 1 0 {1 1
1 99
1 197
2 1
2 99
2 197
}}

test glitchfull-plan-7 {planning refuses an option that neither it nor the grid takes, or a missing value} -body {
    lmap arguments {{-height 1} {-out}} {
        catch {::harc::glitchfull::plan full C2_X1 typ_1p20V_25C {*}$arguments} message
        set message
    }
} -result {{glitchfull plan has no option '-height', expected -steps, -heights, -rows, -widths, -out, -limits, -descriptions, -extracted, -generator} {glitchfull plan expects option value pairs, got '-out'}}

# shards run in ngspice: 6 runs of a full grid, 4 of a frontier

test glitchfull-run-1 {a reduced full-grid shard upsets at full height from 100 ps, not at 1 ps} -body {
    set out [file join $::glitchfull_test::work real full]
    ::harc::glitchfull::plan full C2_X1 typ_1p20V_25C -out $out -steps 2 -rows 2 -widths {from 1 to 199 step 99}
    set dir [file join $out shards $::glitchfull_test::study-h001-002]
    set outcome [::glitchfull_test::environment {PDK ihp-sg13g2} {::harc::glitchfull::run $dir}]
    set result [::harc::glitchfull::readResult [::harc::glitchfull::readShard $dir]]
    list $outcome [dict get $result rows 2] [dict size [dict get $result rows 1]]
} -result {{status ran runs 6 failed 0} {1 clear 100 upset 199 upset} 3}

test glitchfull-run-2 {a reduced frontier shard finds the full-height critical width between 40 and 50 ps} -body {
    set out [file join $::glitchfull_test::work real frontier]
    ::harc::glitchfull::plan frontier C2_X1 typ_1p20V_25C -out $out -steps 2 -heights 2 -widths {from 40 to 50 step 1}
    set dir [file join $out shards $::glitchfull_test::study-h002]
    set outcome [::glitchfull_test::environment {PDK ihp-sg13g2} {::harc::glitchfull::run $dir}]
    set width [dict get [::harc::glitchfull::readResult [::harc::glitchfull::readShard $dir]] frontier 2]
    list [dict get $outcome runs] [expr {$width > 40 && $width < 50}] [dict get $::harc::glitch::widths to]
} -result {4 1 200}

test glitchfull-run-3 {the two reduced grids agree where both ran} -body {
    set merged [::harc::glitchfull::merge full -root [file join $::glitchfull_test::work real]]
    set study [lsearch -inline -index 5 [dict get $merged studies] 100]
    list [dict get $study compared] [dict get $study disagree] [dict get $study nonmonotone] \
        [dict get $study frontier] [dict get $study failed_runs]
} -result {1 {} {} {1 none 2 100} {}}

test glitchfull-run-4 {a shard with a current result is not run again} -body {
    set dir [file join $::glitchfull_test::work real full shards $::glitchfull_test::study-h001-002]
    ::harc::glitchfull::run $dir
} -result {status current runs 0 failed 0}

# atomic results

test glitchfull-atomic-1 {a shard that cannot run leaves error.txt and no result, and the merge names it} -body {
    set dir [file join $::glitchfull_test::work real full shards C2_X1-typ_1p20V_25C-010-A-h001-002]
    set code [::glitchfull_test::environment {PDK ihp-sg13g2 PATH /nonexistent} {
        catch {::harc::glitchfull::run $dir} message
    }]
    set merged [::harc::glitchfull::merge full -root [file join $::glitchfull_test::work real]]
    set study [lsearch -inline -index 5 [dict get $merged studies] 010]
    list $code $message [file exists [file join $dir result.txt]] [glob -nocomplain -directory $dir *.tmp-*] \
        [dict get $study failed_shards] [dict get $study missing]
} -result {1 {spice: ngspice is not on PATH} 0 {} {{C2_X1-typ_1p20V_25C-010-A-h001-002 {spice: ngspice is not on PATH}}} {}}

test glitchfull-atomic-2 {a half-written result under its temporary name is a missing shard} -body {
    set base [::glitchfull_test::copy halfwritten delete [::glitchfull_test::full 2]]
    file copy [file join $::glitchfull_test::cases variants truncated.txt] \
        [file join $base [::glitchfull_test::full 2]].tmp-4242
    set study [::glitchfull_test::merged $base full]
    list [dict get $study missing] [dict get $study frontier]
} -result {C2_X1-typ_1p20V_25C-100-B-h002 {1 none 3 2}}

test glitchfull-atomic-3 {an atomic write replaces the file and leaves no temporary} -body {
    set path [file join $::glitchfull_test::work atomic.txt]
    ::harc::glitchfull::writeAtomic $path "old\n"
    ::harc::glitchfull::writeAtomic $path "new\n"
    list [::harc::glitchfull::readText $path] [glob -nocomplain -directory $::glitchfull_test::work atomic.txt.*]
} -result {{new
} {}}

# merge

test glitchfull-merge-1 {a complete full grid gives the frontier, critical width and height, and agrees} -body {
    set base [::glitchfull_test::copy complete]
    set merged [::harc::glitchfull::merge full -root $base]
    list [::glitchfull_test::merged $base full] [dict get $merged summary] \
        [::harc::glitchfull::clean [dict get $merged summary]]
} -result {{frontier {1 none 2 3 3 2} critical_width 2 critical_height_step 2 missing {} failed_shards {} failed_runs {} nonmonotone {} disagree {} compared 3} {listed 3 finished 3 missing 0 failed_shards 0 failed_runs 0 nonmonotone 0 disagree 0 compared 3} 1}

test glitchfull-merge-2 {the frontier merges to the same table} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy complete] frontier
} -result {frontier {1 none 2 3 3 2} critical_width 2 critical_height_step 2 missing {} failed_shards {} failed_runs {} nonmonotone {} disagree {} compared 3}

test glitchfull-merge-3 {a missing shard is named, and the critical height below it is unknown} -body {
    set base [::glitchfull_test::copy missing delete [::glitchfull_test::full 2]]
    set merged [::harc::glitchfull::merge full -root $base]
    list [::glitchfull_test::merged $base full] [::harc::glitchfull::clean [dict get $merged summary]]
} -result {{frontier {1 none 3 2} critical_width 2 critical_height_step unknown missing C2_X1-typ_1p20V_25C-100-B-h002 failed_shards {} failed_runs {} nonmonotone {} disagree {} compared 2} 0}

test glitchfull-merge-4 {a failed run is listed and its row is not read as no upset} -body {
    set base [::glitchfull_test::copy failed [::glitchfull_test::full 3] failed.txt]
    set study [::glitchfull_test::merged $base full]
    list [dict get $study frontier] [dict get $study critical_width] [dict get $study failed_runs] \
        [dict get $study compared]
} -result {{1 none 2 3} unknown {{3 2 {spice: ask 3 of glitch.cir (log ngspice.log) failed: / line 12: doAnalyses: TRAN:  Timestep too small}}} 2}

test glitchfull-merge-5 {a shard that failed to run is named with its message} -body {
    set base [::glitchfull_test::copy shardfailed delete [::glitchfull_test::full 2] \
        [file dirname [::glitchfull_test::full 2]]/error.txt error.txt]
    set study [::glitchfull_test::merged $base full]
    list [dict get $study failed_shards] [dict get $study missing]
} -result {{{C2_X1-typ_1p20V_25C-100-B-h002 {spice: ngspice is not on PATH}}} {}}

test glitchfull-merge-6 {a frontier that differs from the grid is a disagreement in both merges} -body {
    set base [::glitchfull_test::copy disagree [::glitchfull_test::frontier] disagree.txt]
    set merged [::harc::glitchfull::merge full -root $base]
    list [dict get [::glitchfull_test::merged $base full] disagree] \
        [dict get [::glitchfull_test::merged $base frontier] disagree] \
        [dict get [::glitchfull_test::merged $base frontier] frontier] \
        [::harc::glitchfull::clean [dict get $merged summary]]
} -result {{{2 3 4}} {{2 3 4}} {1 none 2 4 3 2} 0}

test glitchfull-merge-7 {a row that upsets and then clears at a wider glitch is reported} -body {
    set base [::glitchfull_test::copy nonmonotone [::glitchfull_test::full 2] nonmonotone.txt]
    set merged [::harc::glitchfull::merge full -root $base]
    set study [::glitchfull_test::merged $base full]
    list [dict get $study nonmonotone] [dict get $study disagree] [dict get $study frontier] \
        [::harc::glitchfull::clean [dict get $merged summary]]
} -result {{{2 3 4}} {} {1 none 2 3 3 2} 0}

test glitchfull-merge-8 {runs in descending width give the same least upset} -body {
    set base [::glitchfull_test::copy descending [::glitchfull_test::full 3] descending.txt]
    dict get [::glitchfull_test::merged $base full] frontier
} -result {1 none 2 3 3 2}

test glitchfull-merge-9 {an unknown outcome is garbled} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy outcome [::glitchfull_test::full 2] outcome.txt] full
} -returnCodes error -match glob -result {glitchfull: *h002/result.txt line 5 is garbled (outcome is not upset, clear or failed)*}

test glitchfull-merge-10 {a result without its end line was cut short} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy truncated [::glitchfull_test::full 2] truncated.txt] full
} -returnCodes error -match glob -result {glitchfull: *h002/result.txt has no end line, so it was cut short}

test glitchfull-merge-11 {an end line that miscounts is garbled} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy count [::glitchfull_test::full 2] count.txt] full
} -returnCodes error -match glob -result {*h002/result.txt line 7 is garbled (end line does not count the 4 runs)*}

test glitchfull-merge-12 {a run given twice is garbled} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy twice [::glitchfull_test::full 2] twice.txt] full
} -returnCodes error -match glob -result {*h002/result.txt line 5 is garbled (run given twice)*}

test glitchfull-merge-13 {a run of another height is garbled} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy otherstep [::glitchfull_test::full 2] other_step.txt] full
} -returnCodes error -match glob -result {*h002/result.txt line 6 is garbled (no height step of this shard*}

test glitchfull-merge-14 {a last line without its line end was cut short} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy nonewline [::glitchfull_test::full 2] no_newline.txt] full
} -returnCodes error -match glob -result {*h002/result.txt does not end with a whole line*}

test glitchfull-merge-15 {the result of another shard is garbled} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy othershard [::glitchfull_test::full 2] other_shard.txt] full
} -returnCodes error -match glob -result {*h002/result.txt line 2 is garbled (not the shard line of *h002 (full))*}

test glitchfull-merge-16 {a frontier width that its own runs do not bear out fails} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy unborne [::glitchfull_test::frontier] unborne.txt] frontier
} -returnCodes error -match glob -result {*result.txt gives the frontier at height step 2 as 3, which its own runs do not bear out}

test glitchfull-merge-17 {a garbled frontier result fails the merge of the full grid too} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy unborne2 [::glitchfull_test::frontier] unborne.txt] full
} -returnCodes error -match glob -result {*do not bear out}

test glitchfull-merge-18 {a grid without its shard list fails} -body {
    ::glitchfull_test::merged [::glitchfull_test::copy nolist delete full/shards.txt] full
} -returnCodes error -match glob -result {glitchfull: *full/shards.txt does not exist; plan the shards first}

test glitchfull-merge-19 {a garbled shard description fails} -body {
    set base [::glitchfull_test::copy badshard]
    set path [file join $base [file dirname [::glitchfull_test::full 1]] shard.txt]
    set channel [open $path a]
    puts $channel "steps 3 4"
    close $channel
    ::glitchfull_test::merged $base full
} -returnCodes error -match glob -result {*h001/shard.txt line 18 is not a key and a value: steps 3 4}

test glitchfull-merge-20 {the merge script writes its table and fails while a shard is missing} -body {
    set base [::glitchfull_test::copy script delete [::glitchfull_test::full 2]]
    set code [catch {exec tclsh [file join $::glitchfull_test::root scripts glitch_merge.tcl] full -root $base} output]
    set lines [split [::harc::glitchfull::readText [file join $base full merged.txt]] \n]
    list $code [string match "*missing shard: C2_X1-typ_1p20V_25C-100-B-h002*" $output] \
        [lindex $lines 0] [lindex $lines 1 0] [lindex $lines 2 0]
} -match glob -result {1 1 {# generated by tclsh scripts/glitch_merge.tcl full -root *; do not edit} study summary}

test glitchfull-merge-21 {the merge script removes a stale table when a result is garbled} -body {
    set base [::glitchfull_test::copy scriptgarbled [::glitchfull_test::full 2] outcome.txt]
    ::harc::glitchfull::writeAtomic [file join $base full merged.txt] "stale\n"
    set code [catch {exec tclsh [file join $::glitchfull_test::root scripts glitch_merge.tcl] full -root $base} output]
    list $code [file exists [file join $base full merged.txt]] [string match "*garbled*" $output]
} -result {1 0 1}

# agreement and critical height

test glitchfull-agree-1 {at 1 ps steps the frontier agrees only with the least upset} -body {
    set row {1 clear 2 clear 3 upset 4 upset}
    set widths {from 1 to 4 step 1}
    lmap width {2 3 4 none} {::harc::glitchfull::agrees $row $width $widths}
} -result {0 1 0 0}

test glitchfull-agree-2 {a row without an upset agrees only with none} -body {
    set row {1 clear 2 clear 3 clear 4 clear}
    lmap width {4 none} {::harc::glitchfull::agrees $row $width {from 1 to 4 step 1}}
} -result {0 1}

test glitchfull-agree-3 {a sparse row agrees with any width it brackets} -body {
    set row {1 clear 100 upset 199 upset}
    lmap width {1 2 45 100 101 none} {::harc::glitchfull::agrees $row $width {from 40 to 50 step 1}}
} -result {0 1 1 1 0 1}

test glitchfull-critical-1 {the critical height is the least upsetting step in either order, unknown above a gap} -body {
    list [::harc::glitchfull::criticalHeight {1 none 2 7 3 5} 3] [::harc::glitchfull::criticalHeight {3 5 2 7 1 none} 3] \
        [::harc::glitchfull::criticalHeight {1 none 3 5} 3] [::harc::glitchfull::criticalHeight {1 none 2 none 3 none} 3]
} -result {2 2 unknown none}

file delete -force $::glitchfull_test::work
cleanupTests
