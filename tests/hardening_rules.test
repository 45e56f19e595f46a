package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::hardening_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases hardening]
    variable script [file join $root scripts check_hardening.tcl]
    variable work [file join [::tcltest::temporaryDirectory] hardening]
    variable drawn [file join $work mag]
    variable overridden {PDK HARC_CELL HARC_CELLS HARC_HARDENING_LAYOUTS HARC_HARDENING_CELLS HARC_HARDENING_OUT HARC_DRAW_OUT}
}
source [file join $::hardening_test::root tcl harc util.tcl]
source [file join $::hardening_test::root tcl harc checker.tcl]
::harc::load_rules

# geometry written out in the tests, in nm

proc ::hardening_test::layers {args} {
    set rects {}
    foreach {layer shape} $args {
        dict lappend rects $layer $shape
    }
    return $rects
}

proc ::hardening_test::geometry {labels args} {
    return [dict create rects [layers {*}$args] labels $labels]
}

# a drain region of one rectangle
proc ::hardening_test::region {type x1 y1 x2 y2} {
    set shape [list $x1 $y1 $x2 $y2]
    return [dict create type $type shapes [list $shape] box $shape]
}

proc ::hardening_test::spacing {first second} {
    set row [::harc::checker::spacing_row T_X1 X Q $first $second 1.0]
    return [list [dict get $row measured] [dict get $row verdict]]
}

test hardening-1.1 {a saved selection at magscale 1 2 is read in nm} -body {
    set text "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 1\n<< checkpaint >>\nrect 0 0 9 9\n<< ndiff >>\nrect 261 96 329 244\n<< labels >>\nflabel metal1 273 110 325 646 0 FreeSans 160 0 0 0 X\n<< end >>\n"
    ::harc::checker::parse_mag $text 10 sample
} -result {rects {ndiff {{1305 480 1645 1220}}} labels {{X metal1 1365 550 1625 3230}}}

test hardening-1.2 {a file without magscale is in lambda} -body {
    set text "magic\ntech ihp-sg13g2\ntimestamp 1\n<< pdiff >>\nrect 50 50 90 100\n<< end >>\n"
    ::harc::checker::parse_mag $text 10 sample
} -result {rects {pdiff {{500 500 900 1000}}} labels {}}

test hardening-1.3 {a line that is no Magic syntax fails} -body {
    ::harc::checker::parse_mag "magic\n<< ndiff >>\nrect 1 2 3 4\nrecht 1 2 3 4\n<< end >>\n" 10 sample
} -returnCodes error -result {harc: sample line 4: 'recht 1 2 3 4' cannot be read}

test hardening-1.4 {a coordinate with a letter fails} -body {
    ::harc::checker::parse_mag "magic\n<< ndiff >>\nrect 1 2 3 O\n<< end >>\n" 10 sample
} -returnCodes error -result {harc: sample line 3: coordinate 'O' is not a whole number}

test hardening-1.5 {a layout cut off before its end fails} -body {
    ::harc::checker::parse_mag "magic\n<< ndiff >>\nrect 1 2 3 4\n" 10 sample
} -returnCodes error -result {harc: sample: no '<< end >>' line; the layout is cut short}

test hardening-1.6 {a layout with a subcell fails} -body {
    ::harc::checker::parse_mag "magic\nuse sg13_lv_nmos_1 mn\n<< end >>\n" 10 sample
} -returnCodes error -result {harc: sample line 2: the layout holds a subcell; the checker reads flat layouts only}

test hardening-1.7 {a missing selection file fails} -body {
    ::harc::checker::read_mag [file join $::hardening_test::work none.mag] 10
} -returnCodes error -match glob -result {harc: layout */none.mag cannot be read}

test hardening-1.8 {an odd magscale that leaves the nm grid fails} -body {
    ::harc::checker::parse_mag "magic\nmagscale 1 3\n<< ndiff >>\nrect 1 0 3 3\n<< end >>\n" 10 sample
} -returnCodes error -result {harc: sample line 4: coordinate 1 is off the 1 nm grid}

# limit 1.0 um, on the 5 nm grid
test hardening-2.1 {same-type drains one grid step inside the limit fail} -body {
    ::hardening_test::spacing [list [::hardening_test::region n 0 0 400 500]] \
        [list [::hardening_test::region n 1395 0 1795 500]]
} -result {{0.995 um} fail}

test hardening-2.2 {drains exactly at the limit pass} -body {
    ::hardening_test::spacing [list [::hardening_test::region n 0 0 400 500]] \
        [list [::hardening_test::region n 1400 0 1800 500]]
} -result {{1.000 um} pass}

test hardening-2.3 {drains one grid step outside the limit pass} -body {
    ::hardening_test::spacing [list [::hardening_test::region p 0 0 400 500]] \
        [list [::hardening_test::region p 1405 0 1805 500]]
} -result {{1.005 um} pass}

test hardening-2.4 {an opposite-type pair inside the limit fails} -body {
    set row [::harc::checker::spacing_row T_X1 X Q \
        [list [::hardening_test::region n 0 0 400 500]] \
        [list [::hardening_test::region p 1395 0 1795 500]] 1.0]
    dict values $row
} -result {T_X1 storage_node_spacing {0.995 um} {at least 1.000 um} fail {X n+ (0.000 0.000 0.400 0.500) to Q p+ (1.395 0.000 1.795 0.500)}}

# 0.565 and 0.825 um apart in x and y give 0.999925 um
test hardening-2.5 {a diagonal gap just under the limit fails and reads under it} -body {
    ::hardening_test::spacing [list [::hardening_test::region n 0 0 400 500]] \
        [list [::hardening_test::region p 965 1325 1365 1825]]
} -result {{0.999 um} fail}

test hardening-2.6 {a diagonal gap of 0.6 by 0.8 um passes at the limit} -body {
    ::hardening_test::spacing [list [::hardening_test::region n 0 0 400 500]] \
        [list [::hardening_test::region p 1000 1300 1400 1800]]
} -result {{1.000 um} pass}

# two complement drains at 1.05 and 1.10 um, and two storage drains at
# 1.20 and 1.05 um, each listed in both orders
test hardening-2.7 {the nearer complement drain is taken when listed first} -body {
    set near [::hardening_test::region p 1450 0 1850 500]
    set far [::hardening_test::region n 0 1600 400 2100]
    set result [::harc::checker::nearest [list [::hardening_test::region n 0 0 400 500]] [list $near $far]]
    list [dict get $result squared] [dict get $result second type]
} -result {1102500 p}

test hardening-2.8 {the nearer complement drain is taken when listed last} -body {
    set near [::hardening_test::region p 1450 0 1850 500]
    set far [::hardening_test::region n 0 1600 400 2100]
    set result [::harc::checker::nearest [list [::hardening_test::region n 0 0 400 500]] [list $far $near]]
    list [dict get $result squared] [dict get $result second type]
} -result {1102500 p}

test hardening-2.9 {the nearer storage drain is taken in either order} -body {
    set complement [list [::hardening_test::region n 2000 0 2400 500]]
    set near [::hardening_test::region p 550 0 950 500]
    set far [::hardening_test::region n 400 0 800 500]
    set first [::harc::checker::nearest [list $near $far] $complement]
    set second [::harc::checker::nearest [list $far $near] $complement]
    list [dict get $first squared] [dict get $first first type] [dict get $second squared] [dict get $second first type]
} -result {1102500 p 1102500 p}

test hardening-2.10 {a tie names the first pair and counts the rest} -body {
    set row [::harc::checker::spacing_row T_X1 X Q \
        [list [::hardening_test::region n 0 0 400 500] [::hardening_test::region p 0 2000 400 2500]] \
        [list [::hardening_test::region n 1500 0 1900 500] [::hardening_test::region p 1500 2000 1900 2500]] 1.0]
    dict get $row detail
} -result {X n+ (0.000 0.000 0.400 0.500) to Q n+ (1.500 0.000 1.900 0.500), and 1 more pair at the same distance}

test hardening-2.11 {a side without drains fails} -body {
    ::harc::checker::nearest {} [list [::hardening_test::region n 0 0 400 500]]
} -returnCodes error -result {harc: nearest needs a drain region on both sides}

# drains from a net selection and the whole layout
test hardening-3.1 {diffusion of the net beside a gate is a drain, the rest is not} -body {
    set selection [::hardening_test::geometry {{X metal1 0 0 10 10}} \
        ndiff {100 0 500 500} ndiffc {200 100 360 260} ndiff {2000 0 2400 500} pdiff {100 2000 500 2500}]
    set layout [::hardening_test::geometry {} nmos {500 0 630 500} pmos {0 2000 100 2500}]
    lmap region [::harc::checker::drains X $selection $layout] {
        list [dict get $region type] [dict get $region box]
    }
} -result {{n {100 0 500 500}} {p {100 2000 500 2500}}}

test hardening-3.2 {a gate touching only at a corner makes no drain} -body {
    set selection [::hardening_test::geometry {{X metal1 0 0 10 10}} ndiff {100 0 500 500}]
    set layout [::hardening_test::geometry {} nmos {500 500 630 900}]
    ::harc::checker::drains X $selection $layout
} -returnCodes error -result {net X has no drain region (no diffusion of the net beside a transistor gate)}

test hardening-3.3 {an n+ drain beside a pmos gate is no drain} -body {
    set selection [::hardening_test::geometry {{X metal1 0 0 10 10}} ndiff {100 0 500 500}]
    set layout [::hardening_test::geometry {} pmos {500 0 630 500}]
    ::harc::checker::drains X $selection $layout
} -returnCodes error -result {net X has no drain region (no diffusion of the net beside a transistor gate)}

test hardening-3.4 {a selection without the net's label fails} -body {
    set selection [::hardening_test::geometry {{VSS metal1 0 0 10 10}} ndiff {100 0 500 500}]
    ::harc::checker::drains X $selection [::hardening_test::geometry {} nmos {500 0 630 500}]
} -returnCodes error -result {net X has no label in the layout}

test hardening-3.5 {a net that holds both labels is a short} -body {
    set both [::hardening_test::geometry {{X metal1 0 0 10 10} {Q metal1 20 0 30 10}} ndiff {100 0 500 500}]
    ::harc::checker::measure T_X1 X Q [dict create X $both Q $both] [::hardening_test::geometry {}]
} -returnCodes error -result {storage node X and complement Q are one net in the layout}

test hardening-3.6 {touching shapes form one region, shapes meeting at a corner do not} -body {
    llength [::harc::checker::groups {{0 0 10 10} {10 0 20 10} {20 10 30 20}}]
} -result 2

# rings
proc ::hardening_test::ring {type open} {
    set layer [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
    set shapes [list $layer {0 0 3000 300} $layer {0 1700 3000 2000} $layer {0 300 300 1700}]
    if {!$open} {
        lappend shapes $layer {2700 300 3000 1700}
    }
    return $shapes
}

test hardening-4.1 {a closed tap ring around a device is found} -body {
    set layout [::hardening_test::geometry {} {*}[::hardening_test::ring p 0] nmos {1000 600 1130 1200}]
    ::harc::checker::rings $layout
} -result {{type p box {0 0 3000 2000}}}

test hardening-4.2 {an open tap ring is no ring} -body {
    set layout [::hardening_test::geometry {} {*}[::hardening_test::ring n 1] pmos {1000 600 1130 1200}]
    ::harc::checker::rings $layout
} -result {}

test hardening-4.3 {a closed tap ring around no device is no ring} -body {
    set layout [::hardening_test::geometry {} {*}[::hardening_test::ring p 0] nmos {4000 600 4130 1200}]
    ::harc::checker::rings $layout
} -result {}

test hardening-4.4 {without a ring both ring rules are not applicable, with the reason} -body {
    lmap row [::harc::checker::ring_rows T_X1 {} 0.30 0.60] {dict values $row}
} -result {{T_X1 guard_ring_width - {at least 0.300 um} n/a {no closed tap ring of Activ around the devices}} {T_X1 guard_ring_spacing - {at most 0.600 um} n/a {no closed tap ring of Activ around the devices}}}

test hardening-4.5 {a ring fails both ring rules until it is measured} -body {
    set rows [::harc::checker::ring_rows T_X1 {{type p box {0 0 3000 2000}}} 0.30 0.60]
    lmap row $rows {list [dict get $row verdict] [dict get $row detail]}
} -result {{fail {not measured yet: p+ ring (0.000 0.000 3.000 2.000)}} {fail {not measured yet: p+ ring (0.000 0.000 3.000 2.000)}}}

# verdicts and report
test hardening-5.1 {n/a and pass rows do not fail a run, a fail row does} -body {
    set pass [::harc::checker::row T_X1 storage_node_spacing {1.005 um} {at least 1.000 um} pass {}]
    set none [lindex [::harc::checker::ring_rows T_X1 {} 0.30 0.60] 0]
    set fail [lindex [::harc::checker::failure_rows T_X1 "no layout"] 0]
    list [::harc::checker::failed [list $pass $none]] [::harc::checker::failed [list $pass $none $fail]]
} -result {0 1}

test hardening-5.2 {a cell that cannot be measured fails every rule} -body {
    lmap row [::harc::checker::failure_rows T_X1 "no layout at T_X1.mag"] {
        list [dict get $row rule] [dict get $row verdict] [dict get $row detail]
    }
} -result {{storage_node_spacing fail {cannot be measured: no layout at T_X1.mag}} {guard_ring_width fail {cannot be measured: no layout at T_X1.mag}} {guard_ring_spacing fail {cannot be measured: no layout at T_X1.mag}}}

test hardening-5.3 {report table with its header and count} -body {
    set rows [list [::harc::checker::row T_X1 storage_node_spacing {1.005 um} {at least 1.000 um} pass {X n+ to Q n+}] \
        {*}[::harc::checker::ring_rows T_X1 {} 0.30 0.60]]
    ::harc::checker::report $rows {{made by a test}}
} -result {# made by a test
cell  rule                  measured  limit              verdict  detail
T_X1  storage_node_spacing  1.005 um  at least 1.000 um  pass     X n+ to Q n+
T_X1  guard_ring_width      -         at least 0.300 um  n/a      no closed tap ring of Activ around the devices
T_X1  guard_ring_spacing    -         at most 0.600 um   n/a      no closed tap ring of Activ around the devices

3 rows, 0 failed
}

test hardening-5.4 {a rules file without a hardening limit fails} -setup {
    set saved $::harc::rules::guard_ring_width_min
    unset ::harc::rules::guard_ring_width_min
} -body {
    ::harc::checker::check_limits
} -cleanup {
    set ::harc::rules::guard_ring_width_min $saved
} -returnCodes error -result {harc: the rules file does not set guard_ring_width_min}

# Magic runs

# Runs a Magic script with the given environment and returns its exit
# code and its stderr lines that start with prefix. A missing magic or
# PDK_ROOT raises an error, so the test fails.
proc ::hardening_test::magic {script overrides prefix} {
    global env
    variable work
    variable overridden
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH; the hardening checker cannot be tested"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the hardening checker cannot be tested"
    }
    file mkdir $work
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
    set stderr [file join $work magic.err]
    set failed [catch {
        exec magic -dnull -noconsole \
            -rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
            $script < /dev/null > [file join $work magic.out] 2> $stderr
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
    set channel [open $stderr]
    set lines [split [read $channel] \n]
    close $channel
    return [list $code {*}[lsearch -all -inline -glob $lines "$prefix*"]]
}

# The checker on the drawn test layouts, or on the built cells when
# layouts is empty; returns the exit code and the report as
# {CELL RULE {measured verdict detail} ...}.
proc ::hardening_test::check {cells {layouts drawn}} {
    variable work
    variable drawn
    variable cases
    variable script
    set out [file join $work rules.txt]
    file delete $out
    set overrides [dict create HARC_CELLS $cells HARC_HARDENING_OUT $out]
    if {$layouts eq "drawn"} {
        dict set overrides HARC_HARDENING_LAYOUTS $drawn
        dict set overrides HARC_HARDENING_CELLS [file join $cases cells]
    }
    set code [lindex [magic $script $overrides check_hardening:] 0]
    set rows {}
    if {[file readable $out]} {
        set channel [open $out]
        foreach line [split [read $channel] \n] {
            set fields [regexp -all -inline {\S+(?: \S+)*} $line]
            if {[llength $fields] == 6 && [lindex $fields 0] ne "cell" && ![string match #* $line]} {
                lassign $fields cell rule measured limit verdict detail
                lappend rows "$cell $rule" [list $measured $verdict $detail]
            }
        }
        close $channel
    }
    return [list $code $rows]
}

proc ::hardening_test::spacing_of {result cell} {
    lassign $result code rows
    return [list $code {*}[dict get $rows "$cell storage_node_spacing"]]
}

test hardening-6.1 {test layouts are drawn} -body {
    file delete -force $::hardening_test::drawn
    set result [::hardening_test::magic [file join $::hardening_test::cases layouts.tcl] \
        [dict create HARC_DRAW_OUT $::hardening_test::drawn] {}]
    list [lindex $result 0] [llength [glob -directory $::hardening_test::drawn *.mag]]
} -result {0 11}

test hardening-6.2 {n+ drains one step inside the limit fail the run} -body {
    ::hardening_test::spacing_of [::hardening_test::check HSAMEIN_X1] HSAMEIN_X1
} -result {1 {0.995 um} fail {X n+ (0.500 0.500 0.900 1.000) to Q n+ (1.895 0.500 2.295 1.000)}}

test hardening-6.3 {p+ drains one step inside the limit fail the run} -body {
    ::hardening_test::spacing_of [::hardening_test::check HPSAMEIN_X1] HPSAMEIN_X1
} -result {1 {0.995 um} fail {X p+ (0.500 2.200 0.900 2.700) to Q p+ (1.895 2.200 2.295 2.700)}}

test hardening-6.4 {the n+ drain of X one step inside the limit from the p+ drain of Q fails} -body {
    ::hardening_test::spacing_of [::hardening_test::check HOPPIN_X1] HOPPIN_X1
} -result {1 {0.995 um} fail {X n+ (0.500 0.500 0.900 1.000) to Q p+ (1.895 0.500 2.295 1.000)}}

test hardening-6.5 {drains one step outside the limit pass, and the run passes} -body {
    set result [::hardening_test::check {HSAMEOUT_X1 HORDERA_X1 HORDERB_X1}]
    list [::hardening_test::spacing_of $result HSAMEOUT_X1] \
        [::hardening_test::spacing_of $result HORDERA_X1] \
        [::hardening_test::spacing_of $result HORDERB_X1]
} -result {{0 {1.005 um} pass {X n+ (0.500 0.500 0.900 1.000) to Q n+ (1.905 0.500 2.305 1.000)}} {0 {1.050 um} pass {X n+ (0.500 0.500 0.900 1.000) to Q n+ (1.950 0.500 2.350 1.000)}} {0 {1.050 um} pass {X n+ (0.500 0.500 0.900 1.000) to Q p+ (0.500 2.050 0.900 2.550)}}}

test hardening-6.6 {a cell without a ring reports the ring rules as not applicable} -body {
    lassign [::hardening_test::check HOPEN_X1] code rows
    list $code [dict get $rows "HOPEN_X1 guard_ring_width"] [dict get $rows "HOPEN_X1 guard_ring_spacing"]
} -result {0 {- n/a {no closed tap ring of Activ around the devices}} {- n/a {no closed tap ring of Activ around the devices}}}

test hardening-6.7 {a closed tap ring fails the ring rules until it is measured} -body {
    lassign [::hardening_test::check HRING_X1] code rows
    list $code [lindex [dict get $rows "HRING_X1 storage_node_spacing"] 1] \
        [dict get $rows "HRING_X1 guard_ring_width"] [dict get $rows "HRING_X1 guard_ring_spacing"]
} -result {1 pass {- fail {not measured yet: p+ ring (-0.300 -0.100 3.200 1.600)}} {- fail {not measured yet: p+ ring (-0.300 -0.100 3.200 1.600)}}}

test hardening-6.8 {a missing layout fails} -body {
    ::hardening_test::spacing_of [::hardening_test::check HNOLAYOUT_X1] HNOLAYOUT_X1
} -match glob -result {1 - fail {cannot be measured: no layout at */HNOLAYOUT_X1.mag; run make layout first}}

test hardening-6.9 {a storage net without a label in the layout fails} -body {
    ::hardening_test::spacing_of [::hardening_test::check HNOLABEL_X1] HNOLABEL_X1
} -result {1 - fail {cannot be measured: net X has no label in the layout}}

test hardening-6.10 {a garbled description fails} -body {
    ::hardening_test::spacing_of [::hardening_test::check HGARBLED_X1] HGARBLED_X1
} -match glob -result {1 - fail {cannot be measured: harc: */HGARBLED_X1.tcl: missing close-brace}}

test hardening-6.11 {a storage net with no drain fails} -body {
    ::hardening_test::spacing_of [::hardening_test::check HNODRAIN_X1] HNODRAIN_X1
} -result {1 - fail {cannot be measured: net X has no drain region (no diffusion of the net beside a transistor gate)}}

test hardening-6.12 {storage node and complement joined in the layout fail} -body {
    ::hardening_test::spacing_of [::hardening_test::check HSHORT_X1] HSHORT_X1
} -result {1 - fail {cannot be measured: storage node X and complement Q are one net in the layout}}

test hardening-6.13 {a failing cell fails the run and the passing cell keeps its rows} -body {
    lassign [::hardening_test::check {HSAMEOUT_X1 HNOLAYOUT_X1}] code rows
    list $code [lindex [dict get $rows "HSAMEOUT_X1 storage_node_spacing"] 1] \
        [lindex [dict get $rows "HNOLAYOUT_X1 storage_node_spacing"] 1]
} -result {1 pass fail}

test hardening-6.14 {a run without cells fails} -body {
    ::hardening_test::magic $::hardening_test::script \
        [dict create HARC_HARDENING_OUT [file join $::hardening_test::work none.txt]] check_hardening:
} -result {1 {check_hardening: no cells given; set HARC_CELLS}}

test hardening-6.15 {a garbled layout fails} -setup {
    set channel [open [file join $::hardening_test::drawn HSAMEOUT_X1.mag]]
    set text [read $channel]
    close $channel
    regsub {(\n<< ndiff >>\nrect -?\d+ )} $text {\1x} text
    set channel [open [file join $::hardening_test::drawn HBADMAG_X1.mag] w]
    puts -nonewline $channel [string map {HSAMEOUT_X1 HBADMAG_X1} $text]
    close $channel
} -body {
    ::hardening_test::spacing_of [::hardening_test::check HBADMAG_X1] HBADMAG_X1
} -match glob -result {1 - fail {cannot be measured: harc: */HBADMAG_X1.mag line *: coordinate 'x*' is not a whole number}}

# Release cells, from build/mag. The hand calculation of C2_X1 follows its description's
# columns and the layout plan (contact to gate 0.19 um, 0.22 um on devices
# narrower than 0.30 um):
#   X contact of mpb and mnb at x = 1.495; the keeper column shares it, and
#   its gates (W 0.15) begin 0.22 further, so both X drains end at
#   1.495 + 0.22 = 1.715 in a strip as wide as the keeper
#   the output column's supply contact is at 3.535, its gates run from
#   3.535 + 0.19 = 3.725 to 3.725 + 0.13 = 3.855, where both Q drains begin
#   n+ to n+ and p+ to p+: 3.855 - 1.715 = 2.140 um
#   n+ to p+: the full-width X drain ends at 1.495 + 0.08 + 0.07 = 1.645 and
#   the bands are 0.96 um apart (1.22 to 2.18), so
#   sqrt((3.855 - 1.645)^2 + 0.96^2) = 2.41 um, and the same-type pairs
#   are nearest
# The checker reads 2.140 um from the layout, the same to the nanometre.
test hardening-7.1 {C2_X1 spacing agrees with the hand figure of 2.140 um} -body {
    ::hardening_test::spacing_of [::hardening_test::check C2_X1 built] C2_X1
} -result {0 {2.140 um} pass {X n+ (1.305 0.480 1.715 1.220) to Q n+ (3.855 0.480 4.195 1.220), and 1 more pair at the same distance}}

test hardening-7.2 {every release 0.1 cell meets the spacing and has no ring} -body {
    lassign [::hardening_test::check {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1} built] code rows
    set found [list $code]
    foreach cell {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1} {
        lappend found [list $cell [lrange [dict get $rows "$cell storage_node_spacing"] 0 1] \
            [lindex [dict get $rows "$cell guard_ring_width"] 1] [lindex [dict get $rows "$cell guard_ring_spacing"] 1]]
    }
    set found
} -result {0 {C2_X1 {{2.140 um} pass} n/a n/a} {C2N_X1 {{2.140 um} pass} n/a n/a} {C2R_X1 {{1.170 um} pass} n/a n/a} {C2S_X1 {{2.740 um} pass} n/a n/a} {ACP2_X1 {{1.340 um} pass} n/a n/a}}

test hardening-7.3 {the internal storage net of a built cell is labelled without a port} -body {
    set channel [open [file join $::hardening_test::root build mag C2_X1.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines {^flabel metal1 .* X$}]
    list [expr {$index >= 0}] [string match port* [lindex $lines $index+1]]
} -result {1 0}

file delete -force $::hardening_test::work
cleanupTests
