package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::dims_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases dims]
    variable work [file join $root build tests dims-[pid]]
    variable runs [dict create]
}

foreach part {dims dimscheck} {
    source [file join $::dims_test::root tcl harc $part.tcl]
}
file delete -force $::dims_test::work
file mkdir $::dims_test::work

proc ::dims_test::readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::dims_test::steps {name} {
    variable cases
    return [::harc::dims::readSteps [readFile [file join $cases $name.out]]]
}

# cells of a generated module, one {cell output} for each instance
proc ::dims_test::cells {text} {
    set cells {}
    foreach {- cell ports} [regexp -all -inline -line {^\s+(\w+) \w+ \((.*)\);$} $text] {
        regexp {\.(?:Q|X|L_LO|L_HI)\((\w+)\)} $ports -> output
        lappend cells [list $cell $output]
    }
    return [lsort $cells]
}

proc ::dims_test::census {text} {
    set counts [dict create]
    foreach item [cells $text] {
        dict incr counts [lindex $item 0]
    }
    return [lsort -stride 2 $counts]
}

# the step records of all 16 functions in one style, simulated once
proc ::dims_test::records {style} {
    variable runs
    variable work
    if {![dict exists $runs $style]} {
        set text [::harc::dims::simulate [file join $work run-$style] $style [::harc::dims::functions]]
        dict set runs $style [::harc::dims::readSteps $text]
    }
    return [dict get $runs $style]
}

proc ::dims_test::script {args} {
    variable root
    set status 0
    if {[catch {exec tclsh [file join $root scripts dims.tcl] {*}$args} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    return [list $status $output]
}

# generator and checker sources with one patch from tests/faults applied,
# or none, in a copy that also holds the Verilog models the checker reads
proc ::dims_test::faultCopy {patch} {
    variable root
    variable work
    set copy [file join $work [expr {$patch eq "" ? "clean" : $patch}]]
    if {![file exists $copy]} {
        file mkdir [file join $copy tcl harc] [file join $copy scripts] [file join $copy views verilog]
        foreach path {tcl/harc/dims.tcl tcl/harc/dimscheck.tcl scripts/dims_check.tcl views/verilog/harc.v} {
            file copy [file join $root $path] [file join $copy $path]
        }
        if {$patch ne ""} {
            exec patch -d $copy -p1 -s < [file join $root tests faults $patch.patch]
        }
    }
    return $copy
}

proc ::dims_test::checkCopy {copy style tables} {
    set child [interp create]
    try {
        foreach part {dims dimscheck} {
            $child eval [list source [file join $copy tcl harc $part.tcl]]
        }
        return [$child eval [list ::harc::dims::check [file join $copy run-$style] $style $tables]]
    } finally {
        interp delete $child
    }
}

proc ::dims_test::failing {results} {
    set names {}
    dict for {bits result} $results {
        if {![::harc::dims::passed $result]} {
            lappend names $bits
        }
    }
    return $names
}

proc ::dims_test::withPrograms {programs body} {
    set saved $::harc::dims::programs
    set ::harc::dims::programs $programs
    try {
        uplevel 1 $body
    } finally {
        set ::harc::dims::programs $saved
    }
}

# truth tables

test dims-table-1 {the three forms of a table give the same bits} -body {
    lmap text {1000 4'b1000 4'h8 4'B0110 4'h6 4'hF 4'Ha 0000} {::harc::dims::table $text}
} -result {1000 1000 1000 0110 0110 1111 1010 0000}

test dims-table-2 {a table of 3 or 5 bits, a 2, an x, a wide hex digit or nothing fails} -body {
    lmap text {100 10000 1020 4'b10x0 4'b100 4'h10 {} { 1000} "1000\n" 3'b100} {
        list [catch {::harc::dims::table $text} message] [string match {bad truth table*} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test dims-table-3 {the first bit is the value for a = 1, b = 1} -body {
    lmap pair {{1 1} {1 0} {0 1} {0 0}} {::harc::dims::value 1000 {*}$pair}
} -result {1 0 0 0}

test dims-table-4 {the sixteen functions in order, with their short names} -body {
    set tables [::harc::dims::functions]
    list [llength $tables] [lindex $tables 0] [lindex $tables end] \
        [lmap bits {1000 1110 0110 0111 0001 1001 1100 1010 0011 0101} {::harc::dims::shortName $bits}]
} -result {16 0000 1111 {AND OR XOR NAND NOR XNOR A B {NOT A} {NOT B}}}

# styles and names

test dims-style-1 {a style other than dims or dimxs fails} -body {
    ::harc::dims::verilog and_rtz 1000 rtz
} -returnCodes error -result {unknown style "rtz": give dims or dimxs}

test dims-name-1 {a name with a space fails} -body {
    ::harc::dims::verilog {and gate} 1000 dims
} -returnCodes error -result {bad module name "and gate": give a Verilog identifier}

test dims-name-2 {a Verilog keyword fails, from 1364-1995 and 1364-2005} -body {
    lmap name {module wire generate uwire} {
        catch {::harc::dims::verilog $name 1000 dims} message
        set message
    }
} -result {{bad module name "module": a Verilog keyword} {bad module name "wire": a Verilog keyword} {bad module name "generate": a Verilog keyword} {bad module name "uwire": a Verilog keyword}}

test dims-name-3 {a name in the form of a cell's name fails} -body {
    lmap name {C2_X1 C3_X2 sg13g2_or3_1 harc_C2_X1_state} {
        catch {::harc::dims::verilog $name 1000 dims} message
        set message
    }
} -result {{bad module name "C2_X1": the form of a cell's name} {bad module name "C3_X2": the form of a cell's name} {bad module name "sg13g2_or3_1": the form of a cell's name} {bad module name "harc_C2_X1_state": the form of a cell's name}}

test dims-name-4 {an ordinary name is kept} -body {
    lindex [split [::harc::dims::verilog and_Dims2 1000 dims] \n] 0
} -result {module and_Dims2 (a_t, a_f, b_t, b_f, q_t, q_f);}

# the command

test dims-script-1 {a bad table, style or name fails and writes nothing} -body {
    set result {}
    foreach arguments {{and_bad 100 dims} {and_bad 4'b10x0 dims} {and_bad {} dims}
            {and_bad 1000 rtz} {{and bad} 1000 dims} {module 1000 dims} {C2_X1 1000 dimxs}} {
        set folder [file join $::dims_test::work script [incr count]]
        set output [file join $folder out and.v]
        lassign [::dims_test::script {*}$arguments $output] status message
        lappend result [list $status [string match {dims: *} $message] [file exists $folder]]
    }
    set result
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test dims-script-2 {a good call writes the module with its header} -body {
    set output [file join $::dims_test::work script good and_dims.v]
    lassign [::dims_test::script and_dims 4'h8 dims $output] status message
    set expected [::harc::dims::verilog and_dims 1000 dims \
        "and_dims: generated by tclsh scripts/dims.tcl and_dims 4'h8 dims; do not edit"]
    list $status $message [expr {[::dims_test::readFile $output] eq $expected}] \
        [glob -nocomplain -tails -directory [file dirname $output] *]
} -result {0 {} 1 and_dims.v}

test dims-script-3 {a wrong number of arguments prints the usage} -body {
    ::dims_test::script and_dims 1000
} -result {2 {usage: tclsh scripts/dims.tcl NAME TABLE dims|dimxs ?OUTPUT.v?}}

# structure

test dims-structure-1 {AND in DIMS is four C2_X1 and one or3} -body {
    set text [::harc::dims::verilog and_dims 1000 dims]
    list [::dims_test::census $text] [::dims_test::cells $text]
} -result {{C2_X1 4 sg13g2_or3_1 1} {{C2_X1 m00} {C2_X1 m01} {C2_X1 m10} {C2_X1 q_t} {sg13g2_or3_1 q_f}}}

test dims-structure-2 {AND in DIMxS is four C2_X1 and one and3} -body {
    ::dims_test::census [::harc::dims::verilog and_dimxs 1000 dimxs]
} -result {C2_X1 4 sg13g2_and3_1 1}

test dims-structure-3 {XOR merges two terms on each rail} -body {
    list [::dims_test::census [::harc::dims::verilog xor_dims 0110 dims]] \
        [::dims_test::census [::harc::dims::verilog xor_dimxs 0110 dimxs]]
} -result {{C2_X1 4 sg13g2_or2_1 2} {C2_X1 4 sg13g2_and2_1 2}}

test dims-structure-4 {a constant drives its unused rail from a tie cell at the spacer level} -body {
    lmap {table style} {0000 dims 1111 dims 0000 dimxs 1111 dimxs} {
        ::dims_test::cells [::harc::dims::verilog constant $table $style]
    }
} -result {{{C2_X1 m00} {C2_X1 m01} {C2_X1 m10} {C2_X1 m11} {sg13g2_or4_1 q_f} {sg13g2_tielo q_t}} {{C2_X1 m00} {C2_X1 m01} {C2_X1 m10} {C2_X1 m11} {sg13g2_or4_1 q_t} {sg13g2_tielo q_f}} {{C2_X1 m00} {C2_X1 m01} {C2_X1 m10} {C2_X1 m11} {sg13g2_and4_1 q_f} {sg13g2_tiehi q_t}} {{C2_X1 m00} {C2_X1 m01} {C2_X1 m10} {C2_X1 m11} {sg13g2_and4_1 q_t} {sg13g2_tiehi q_f}}}

# rail table

test dims-decode-1 {the rail table of both protocols} -body {
    lmap style {dims dimxs} {
        lmap pair {{0 0} {0 1} {1 0} {1 1}} {::harc::dims::decode $style {*}$pair}
    }
} -result {{spacer 0 1 invalid} {invalid 1 0 spacer}}

test dims-decode-2 {an unknown level reads invalid} -body {
    list [::harc::dims::decode dims x 0] [::harc::dims::decode dimxs 1 z]
} -result {invalid invalid}

test dims-encode-1 {encode is the inverse of decode} -body {
    lmap style {dims dimxs} {
        lmap value {spacer 0 1} {::harc::dims::decode $style {*}[::harc::dims::encode $style $value]}
    }
} -result {{spacer 0 1} {spacer 0 1}}

# the sequence

test dims-sequence-1 {every pair is applied in both orders, four steps each} -body {
    set steps [::harc::dims::sequence]
    set positions {}
    foreach step [lrange $steps 1 end] {
        dict lappend positions [lindex $step 1] [lindex $step 2]
    }
    list [llength $steps] [lindex $steps 0] $positions
} -result {33 {start {} 0 spacer spacer} {00 {1 2 3 4 1 2 3 4} 01 {1 2 3 4 1 2 3 4} 10 {1 2 3 4 1 2 3 4} 11 {1 2 3 4 1 2 3 4}}}

test dims-bench-1 {the bench drives the rails through the style's own table} -body {
    set text [::harc::dims::testbench dimxs 1000]
    regexp -all -inline {\{a_t, a_f, b_t, b_f\} = 4'b[01]{4};\s+#5 report\("(?:start|01 ba b_data)"\)} $text
} -result {{{a_t, a_f, b_t, b_f} = 4'b1111;
        #5 report("start")} {{a_t, a_f, b_t, b_f} = 4'b1101;
        #5 report("01 ba b_data")}}

test dims-bench-2 {a function given twice fails} -body {
    ::harc::dims::testbench dims {1000 4'h8}
} -returnCodes error -result {dims: function 1000 is given twice}

test dims-bench-3 {a bench without a function fails} -body {
    ::harc::dims::testbench dims {}
} -returnCodes error -result {dims: no function to test}

# gate level

test dims-run-1 {all 16 functions pass in DIMS} -body {
    set results [::harc::dims::judge dims [::harc::dims::functions] [::dims_test::records dims]]
    list [dict size $results] [::dims_test::failing $results] [lsort -unique [lmap {bits result} $results {::harc::dims::summary $result}]]
} -result {16 {} {{4/4 pairs, spacers}}}

test dims-run-2 {all 16 functions pass in DIMxS} -body {
    set results [::harc::dims::judge dimxs [::harc::dims::functions] [::dims_test::records dimxs]]
    list [dict size $results] [::dims_test::failing $results] [lsort -unique [lmap {bits result} $results {::harc::dims::summary $result}]]
} -result {16 {} {{4/4 pairs, spacers}}}

test dims-run-3 {a few functions, each table form, pass in their own folder} -body {
    set results [::harc::dims::check [file join $::dims_test::work few] dims {1000 4'h6 0000 4'b1010}]
    list [dict keys $results] [::dims_test::failing $results]
} -result {{1000 0110 0000 1010} {}}

test dims-swap-1 {DIMS output read as DIMxS fails every step of every function on q} -body {
    set results [::harc::dims::judge dimxs [::harc::dims::functions] [::dims_test::records dims]]
    lsort -unique [lmap {bits result} $results {
        llength [lsearch -all [dict get $result failures] {*q reads*}]
    }]
} -result 33

test dims-swap-2 {DIMxS output read as DIMS fails every step of every function on q} -body {
    set results [::harc::dims::judge dims [::harc::dims::functions] [::dims_test::records dimxs]]
    list [llength [::dims_test::failing $results]] [lsort -unique [lmap {bits result} $results {
        llength [lsearch -all [dict get $result failures] {*q reads*}]
    }]]
} -result {16 33}

test dims-swap-3 {a swapped reading of AND turns DIMxS data into the OR} -body {
    set results [::harc::dims::judge dims 1000 [lmap record [::dims_test::records dimxs] {
        if {[dict get $record function] ne "1000"} continue
        set record
    }]]
    lsearch -all -inline [dict get $results 1000 failures] {?? ab b_data*}
} -result {{00 ab b_data: a reads 1, expected 0, b reads 1, expected 0, q reads 1, expected 0} {01 ab b_data: a reads 1, expected 0, b reads 0, expected 1, q reads 1, expected 0} {10 ab b_data: a reads 0, expected 1, b reads 1, expected 0, q reads 1, expected 0} {11 ab b_data: a reads 0, expected 1, b reads 0, expected 1, q reads 0, expected 1}}

# the checker on written outputs

test dims-check-1 {the output of AND in DIMS passes} -body {
    ::harc::dims::summary [dict get [::harc::dims::judge dims 1000 [::dims_test::steps and_dims]] 1000]
} -result {4/4 pairs, spacers}

test dims-check-2 {one wrong value fails one step and its pair} -body {
    set result [dict get [::harc::dims::judge dims 1000 [::dims_test::steps wrong_value]] 1000]
    list [dict get $result pairs] [dict get $result failures] [::harc::dims::summary $result]
} -result {3 {{01 ab b_data: q reads 1, expected 0}} {3/4 pairs, 1 step fails, first 01 ab b_data: q reads 1, expected 0}}

test dims-check-3 {a rail that moves twice in one step fails} -body {
    dict get [::harc::dims::judge dims 1000 [::dims_test::steps glitch]] 1000 failures
} -result {{11 ab b_data: events on q: 2, expected 1}}

test dims-check-4 {an unknown level fails} -body {
    dict get [::harc::dims::judge dims 1000 [::dims_test::steps x_level]] 1000 failures
} -result {{00 ab b_data: q reads invalid, expected 0}}

test dims-check-5 {a missing step line fails} -body {
    dict get [::harc::dims::judge dims 1000 [::dims_test::steps missing_step]] 1000
} -result {pairs 3 start 1 failures {{10 ba a_data: no line}}}

test dims-check-6 {a missing function fails every step} -body {
    set result [dict get [::harc::dims::judge dims {1000 0110} [::dims_test::steps and_dims]] 0110]
    list [dict get $result pairs] [dict get $result start] [llength [dict get $result failures]] [lindex [dict get $result failures] 0]
} -result {0 0 33 {start: no line}}

test dims-check-7 {a garbled line fails with its number} -body {
    ::dims_test::steps garbled
} -returnCodes error -result {dims: line 12 is not a step: 1000 01 ab a_spacer a=00 b=10 q=01 events=0,}

test dims-check-8 {output without its closing count fails} -body {
    ::dims_test::steps missing_end
} -returnCodes error -result {dims: the bench output ends before its closing count}

test dims-check-9 {a closing count that does not match the lines fails} -body {
    ::dims_test::steps short_count
} -returnCodes error -result {dims: the bench counts 33 steps but printed 32}

test dims-check-10 {a line after the closing count fails} -body {
    ::dims_test::steps after_end
} -returnCodes error -result {dims: line 35 comes after the closing count: 1000 start a=00 b=00 q=00 events=0,0}

test dims-check-11 {empty output fails} -body {
    ::harc::dims::readSteps ""
} -returnCodes error -result {dims: the bench output ends before its closing count}

test dims-check-12 {two lines for one step fail} -body {
    ::harc::dims::judge dims 1000 [::dims_test::steps duplicate]
} -returnCodes error -result {dims: two lines for function 1000 at step 00 ab b_data}

test dims-check-13 {a line for a function that was not asked for fails} -body {
    ::harc::dims::judge dims 1000 [::dims_test::steps unknown_function]
} -returnCodes error -result {dims: a line for function 0110, which was not asked for}

# tools

test dims-tool-1 {a missing compiler fails} -body {
    ::dims_test::withPrograms {iverilog no_such_iverilog vvp vvp} {
        ::harc::dims::check [file join $::dims_test::work tool-1] dims 1000
    }
} -returnCodes error -result {dims: no_such_iverilog is not found on PATH}

test dims-tool-2 {a compiler that stops with an error fails} -body {
    ::dims_test::withPrograms {iverilog false vvp vvp} {
        ::harc::dims::check [file join $::dims_test::work tool-2] dims 1000
    }
} -returnCodes error -match glob -result {dims: iverilog stopped with status 1, see */tool-2/compile.log}

test dims-tool-3 {a simulator that stops with an error fails, and an earlier output is not read} -body {
    set folder [file join $::dims_test::work tool-3]
    file mkdir $folder
    file copy -force [file join $::dims_test::cases and_dims.out] [file join $folder steps.log]
    ::dims_test::withPrograms {iverilog iverilog vvp false} {
        list [catch {::harc::dims::check $folder dims 1000} message] $message [file size [file join $folder steps.log]]
    }
} -match glob -result {1 {dims: vvp stopped with status 1, see */tool-3/steps.log} 0}

test dims-tool-4 {without PDK_ROOT the kit models are not found} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        ::harc::dims::check [file join $::dims_test::work tool-4] dims 1000
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {dims: PDK_ROOT is not set, so the kit's cell models cannot be found}

test dims-tool-5 {a missing kit model file fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::dims_test::work nokit]
    try {
        ::harc::dims::check [file join $::dims_test::work tool-5] dims 1000
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {dims: cell models */nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v cannot be read}

# planted generator faults

test dims-fault-1 {the fault patches are marked as deliberate test bugs} -body {
    lmap patch {dims_minterm_and dims_minterm_b_only} {
        string match "deliberate test bug*" [lindex [split [::dims_test::readFile \
            [file join $::dims_test::root tests faults $patch.patch]] \n] 0]
    }
} -result {1 1}

test dims-fault-2 {minterms without a C-element fail every function in both styles} -body {
    set copy [::dims_test::faultCopy dims_minterm_and]
    lmap style {dims dimxs} {
        set results [::dims_test::checkCopy $copy $style [::harc::dims::functions]]
        list [llength [::dims_test::failing $results]] [lsort -unique [dict values [dict map {bits result} $results {dict get $result pairs}]]]
    }
} -result {{16 0} {16 0}}

test dims-fault-3 {in DIMS the early return shows at the step that should hold} -body {
    set copy [::dims_test::faultCopy dims_minterm_and]
    set results [::dims_test::checkCopy $copy dims 1000]
    lrange [dict get $results 1000 failures] 0 1
} -result {{00 ab a_spacer: q reads spacer, expected 0, events on q: 1, expected 0} {00 ab b_spacer: events on q: 0, expected 1}}

test dims-fault-4 {a gate that waits for b only fails only with b first} -body {
    set copy [::dims_test::faultCopy dims_minterm_b_only]
    set results [::dims_test::checkCopy $copy dims 1010]
    set failures [dict get $results 1010 failures]
    list [llength $failures] [lsort -unique [lmap failure $failures {lindex $failure 1}]] [lindex $failures 0]
} -result {16 ba {00 ba b_data: q reads 0, expected spacer, events on q: 1, expected 0}}

test dims-fault-5 {the check command fails on a planted fault and names it in the table} -body {
    set copy [::dims_test::faultCopy dims_minterm_and]
    set status [catch {exec tclsh [file join $copy scripts dims_check.tcl]} output options]
    set table [::dims_test::readFile [file join $copy build dims functions.md]]
    list $status [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0] \
        [regexp -line -inline {^\| 1000 \| AND \| .*$} $table]
} -result {1 1 {dims check: 0 of 32 functions pass (DIMS 0/16, DIMxS 0/16), see build/dims/functions.md} {{| 1000 | AND | 0/4 pairs, 16 steps fail, first 00 ab a_spacer: q reads spacer, expected 0, events on q: 1, expected 0 | 0/4 pairs, 26 steps fail, first 00 ab a_data: q reads 0, expected spacer, events on q: 1, expected 0 |}}}

test dims-fault-6 {the check command passes on a copy without a fault} -body {
    set status [catch {exec tclsh [file join [::dims_test::faultCopy ""] scripts dims_check.tcl]} output]
    list $status $output
} -result {0 {dims check: 32 of 32 functions pass (DIMS 16/16, DIMxS 16/16), see build/dims/functions.md}}

file delete -force $::dims_test::work
cleanupTests
