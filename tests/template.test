package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::template_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases template]
    variable rules [file join $root rules sg13g2_template.tcl]
    variable script [file join $root scripts read_template.tcl]
    variable work [file join [::tcltest::temporaryDirectory] template]
    variable overridden {
        PDK HARC_TEMPLATE_LEF HARC_TEMPLATE_TECH_LEF HARC_TEMPLATE_GDS
        HARC_TEMPLATE_TRACKS HARC_TEMPLATE_OUT
    }
}

proc ::template_test::slurp {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc ::template_test::spill {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

# Fresh copy of the committed rules file for a run to write into.
proc ::template_test::rules_copy {{text {}}} {
    variable rules
    variable work
    file mkdir $work
    set path [file join $work sg13g2_template.tcl]
    if {$text eq ""} {
        set text [slurp $rules]
    }
    spill $path $text
    return $path
}

# Runs the reader under Magic with the given environment overrides and
# returns the exit code followed by the reader's own stderr lines. A
# missing magic or PDK_ROOT raises an error, so the test fails.
proc ::template_test::run {overrides} {
    global env
    variable script
    variable work
    variable overridden
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH; the template reader cannot be tested"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the template reader cannot be tested"
    }
    file mkdir $work
    set stdout [file join $work magic.out]
    set stderr [file join $work magic.err]

    set saved {}
    foreach name $overridden {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        unset -nocomplain env($name)
    }
    set env(PDK) ihp-sg13g2
    dict for {name value} $overrides {
        set env($name) $value
    }
    set failed [catch {
        exec magic -dnull -noconsole \
            -rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
            $script < /dev/null > $stdout 2> $stderr
    } result options]
    foreach name $overridden {
        unset -nocomplain env($name)
    }
    dict for {name value} $saved {
        set env($name) $value
    }

    set code 0
    if {$failed} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -options $options $result
        }
        set code [lindex $errorcode 2]
    }
    set messages [lsearch -all -inline -glob [split [slurp $stderr] \n] "read_template: *"]
    return [list $code {*}$messages]
}

# Runs with one input replaced and checks that the rules copy is left as
# it was, returning the exit code and message.
proc ::template_test::run_failing {name value} {
    variable rules
    set out [rules_copy]
    set result [run [dict create HARC_TEMPLATE_OUT $out $name $value]]
    if {[slurp $out] ne [slurp $rules]} {
        lappend result "rules file was changed"
    }
    return $result
}

# Copy of the kit GDS with the top edge of one cell's NWell raised by
# 0.01 um, to make the two cells disagree by one grid step.
proc ::template_test::raised_nwell_gds {cell} {
    global env
    variable work
    set data [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]]
    set position 0
    set inside 0
    set layer {}
    while {$position < [string length $data]} {
        binary scan $data @${position}Sucu length type
        if {$length < 4} {
            error "GDS record of length $length at byte $position"
        }
        set body [expr {$position + 4}]
        switch -- $type {
            6 {set inside [expr {[string trimright [string range $data $body [expr {$position + $length - 1}]] \0] eq $cell}]}
            13 {binary scan $data @${body}S layer}
            16 {
                if {$inside && $layer == 31} {
                    binary scan $data @${body}I[expr {($length - 4) / 4}] points
                    set raised [lmap value $points {expr {$value == 4170 ? 4180 : $value}}]
                    set data [string replace $data $body [expr {$position + $length - 1}] [binary format I* $raised]]
                    file mkdir $work
                    set path [file join $work raised_nwell.gds]
                    spill $path $data
                    return $path
                }
            }
        }
        incr position $length
    }
    error "no NWell boundary found in $cell"
}

test template-1.1 {magic is installed and PDK_ROOT is set} -body {
    list [expr {[auto_execok magic] ne ""}] [info exists ::env(PDK_ROOT)]
} -result {1 1}

test template-2.1 {regenerating reproduces the committed rules file} -body {
    set out [::template_test::rules_copy]
    list [::template_test::run [dict create HARC_TEMPLATE_OUT $out]] \
        [expr {[::template_test::slurp $out] eq [::template_test::slurp $::template_test::rules]}]
} -result {0 1}

test template-2.2 {stale generated part is replaced and hand-written part kept} -body {
    set committed [::template_test::slurp $::template_test::rules]
    set marker "# end of generated part\n"
    set split [expr {[string first $marker $committed] + [string length $marker]}]
    set stale "# old header\nnamespace eval ::harc::rules \{\n    variable rail_width 0.99\n\}\n$marker"
    set hand "\n# local note\nset kept \{a  b\}"
    set out [::template_test::rules_copy $stale$hand]
    set code [lindex [::template_test::run [dict create HARC_TEMPLATE_OUT $out]] 0]
    list $code [expr {[::template_test::slurp $out] eq "[string range $committed 0 $split-1]$hand"}]
} -result {0 1}

test template-2.3 {a small cell LEF with the same cells gives the same values} -body {
    set out [::template_test::rules_copy]
    set code [lindex [::template_test::run [dict create HARC_TEMPLATE_OUT $out \
        HARC_TEMPLATE_LEF [file join $::template_test::cases good.lef]]] 0]
    list $code [expr {[::template_test::slurp $out] eq [::template_test::slurp $::template_test::rules]}]
} -result {0 1}

test template-3.1 {missing cell LEF fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_LEF [file join $::template_test::cases none.lef]
} -match glob -result {1 {read_template: */cases/template/none.lef: cell LEF not found}}

test template-3.2 {missing technology LEF fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_TECH_LEF [file join $::template_test::cases none.lef]
} -match glob -result {1 {read_template: */cases/template/none.lef: technology LEF not found}}

test template-3.3 {cell LEF with a SIZE missing its height fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_LEF [file join $::template_test::cases size_garbled.lef]
} -match glob -result {1 {read_template: */size_garbled.lef: MACRO sg13g2_inv_1: SIZE is not 'width BY height': '1.44 BY'}}

test template-3.4 {cell LEF with a letter in a rail RECT fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_LEF [file join $::template_test::cases rect_garbled.lef]
} -match glob -result {1 {read_template: */rect_garbled.lef: MACRO sg13g2_inv_1 PIN VSS RECT at line 42: 'O.22' is not a number}}

test template-3.5 {cell LEF cut off inside a MACRO fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_LEF [file join $::template_test::cases unterminated.lef]
} -match glob -result {1 {read_template: */unterminated.lef: MACRO sg13g2_tiehi at line 48 has no END sg13g2_tiehi}}

test template-3.6 {cells that disagree on the rail width fail} -body {
    ::template_test::run_failing HARC_TEMPLATE_LEF [file join $::template_test::cases rail_width.lef]
} -match glob -result {1 {read_template: */rail_width.lef: sg13g2_inv_1 and sg13g2_tiehi disagree on rail_width (0.44 against 0.40)}}

test template-3.7 {VSS rail one grid step off y=0 fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_LEF [file join $::template_test::cases rail_offcentre.lef]
} -match glob -result {1 {read_template: */rail_offcentre.lef: MACRO sg13g2_inv_1: VSS rail is centred on y=0.005, not on y=0.00}}

test template-3.8 {track script without Metal2 fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_TRACKS [file join $::template_test::cases tracks_no_metal2.tcl]
} -match glob -result {1 {read_template: */tracks_no_metal2.tcl: 0 make_tracks lines for Metal2, expected 1}}

test template-3.9 {missing GDS fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_GDS [file join $::template_test::cases none.gds]
} -match glob -result {1 {read_template: */cases/template/none.gds: GDS not found}}

test template-3.10 {garbled GDS fails} -body {
    ::template_test::run_failing HARC_TEMPLATE_GDS [file join $::template_test::cases garbled_gds.bin]
} -match glob -result {1 {read_template: */garbled_gds.bin: no cells could be read; the file is not a GDS stream or is garbled}}

test template-3.11 {cells whose NWell tops differ by 0.01 um fail} -body {
    ::template_test::run_failing HARC_TEMPLATE_GDS [::template_test::raised_nwell_gds sg13g2_tiehi]
} -match glob -result {1 {read_template: */raised_nwell.gds: sg13g2_inv_1 and sg13g2_tiehi disagree on nwell_y (1.75 4.17 against 1.75 4.18)}}

test template-3.12 {rules file without the end marker is left alone} -body {
    set out [::template_test::rules_copy "namespace eval ::harc::rules \{\}\n"]
    list [::template_test::run [dict create HARC_TEMPLATE_OUT $out]] [::template_test::slurp $out]
} -match glob -result {{1 {read_template: */sg13g2_template.tcl: rules file has no '# end of generated part' line, so its hand-written part cannot be kept}} {namespace eval ::harc::rules {}
}}

file delete -force $::template_test::work
cleanupTests
