namespace eval ::harc::dims {
    variable checkRoot [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable programs {iverilog iverilog vvp vvp}

    # time between steps in ns, many times the C2_X1 delay of about 0.2 ns
    variable stepTime 5

    variable shortNames {
        0000 0 0001 NOR 0010 {NOT A AND B} 0011 {NOT A}
        0100 {A AND NOT B} 0101 {NOT B} 0110 XOR 0111 NAND
        1000 AND 1001 XNOR 1010 B 1011 {NOT A OR B}
        1100 A 1101 {A OR NOT B} 1110 OR 1111 1
    }
}

proc ::harc::dims::functions {} {
    set tables {}
    for {set index 0} {$index < 16} {incr index} {
        binary scan [binary format c $index] B8 byte
        lappend tables [string range $byte 4 end]
    }
    return $tables
}

proc ::harc::dims::shortName {bits} {
    variable shortNames
    return [dict get $shortNames [table $bits]]
}

# The steps of the bench, each {label pair position a b}: the pair under
# test, the place 1 to 4 in its handshake (0 for the opening spacer) and the
# values held on channels a and b after the step. Every pair is applied with
# a first and again with b first, so that a gate that waits for one input
# only is caught.
proc ::harc::dims::sequence {} {
    set steps [list [list start {} 0 spacer spacer]]
    foreach pair {00 01 10 11} {
        lassign [split $pair ""] a b
        lappend steps \
            [list "$pair ab a_data" $pair 1 $a spacer] \
            [list "$pair ab b_data" $pair 2 $a $b] \
            [list "$pair ab a_spacer" $pair 3 spacer $b] \
            [list "$pair ab b_spacer" $pair 4 spacer spacer] \
            [list "$pair ba b_data" $pair 1 spacer $b] \
            [list "$pair ba a_data" $pair 2 $a $b] \
            [list "$pair ba b_spacer" $pair 3 $a spacer] \
            [list "$pair ba a_spacer" $pair 4 spacer spacer]
    }
    return $steps
}

# One module for each table and a bench that drives them all from the same
# two channels. Each output prints its rails and the number of events on
# each rail since the step before, which shows a glitch or a rail that
# moves twice.
proc ::harc::dims::testbench {style tables} {
    variable stepTime
    style $style
    if {![llength $tables]} {
        error "dims: no function to test"
    }
    set lines [list {`timescale 1ns/1ps} ""]
    set bitsList {}
    foreach text $tables {
        set bits [table $text]
        if {$bits in $bitsList} {
            error "dims: function $bits is given twice"
        }
        lappend bitsList $bits
        lappend lines [string trimright [verilog ${style}_$bits $bits $style]] ""
    }

    lappend lines "module ${style}_bench;" "    reg a_t, a_f, b_t, b_f;"
    foreach bits $bitsList {
        lappend lines \
            "    wire q_t_$bits, q_f_$bits;" \
            "    integer events_t_$bits = 0, events_f_$bits = 0;" \
            "    ${style}_$bits gate_$bits (.a_t(a_t), .a_f(a_f), .b_t(b_t), .b_f(b_f), .q_t(q_t_$bits), .q_f(q_f_$bits));" \
            "    always @(q_t_$bits) events_t_$bits = events_t_$bits + 1;" \
            "    always @(q_f_$bits) events_f_$bits = events_f_$bits + 1;"
    }

    lappend lines "" "    task report(input \[8*16:1\] step);" "        begin"
    foreach bits $bitsList {
        lappend lines \
            "            \$display(\"$bits %0s a=%b%b b=%b%b q=%b%b events=%0d,%0d\", step, a_t, a_f, b_t, b_f, q_t_$bits, q_f_$bits, events_t_$bits, events_f_$bits);" \
            "            events_t_$bits = 0;" \
            "            events_f_$bits = 0;"
    }
    lappend lines "        end" "    endtask"

    # the bench ends without $finish, whose message would be a line that is
    # not a step
    lappend lines "" "    initial begin"
    set count 0
    foreach step [sequence] {
        lassign $step label pair position a b
        set rails [concat [encode $style $a] [encode $style $b]]
        lappend lines "        {a_t, a_f, b_t, b_f} = 4'b[join $rails {}];" \
            "        #$stepTime report(\"$label\");"
        incr count
    }
    lappend lines "        \$display(\"end %0d\", [expr {$count * [llength $bitsList]}]);" \
        "    end" "endmodule"
    return "[join $lines \n]\n"
}

proc ::harc::dims::models {} {
    variable checkRoot
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "dims: PDK_ROOT is not set, so the kit's cell models cannot be found"
    }
    set models [list [file join $checkRoot views verilog harc.v] \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]]
    foreach model $models {
        if {![file isfile $model] || ![file readable $model]} {
            error "dims: cell models $model cannot be read"
        }
    }
    return $models
}

proc ::harc::dims::program {name} {
    variable programs
    set command [dict get $programs $name]
    set path [auto_execok $command]
    if {$path eq ""} {
        error "dims: $command is not found on PATH"
    }
    return $path
}

# status of a program run with its output in log
proc ::harc::dims::execute {dir log args} {
    if {[catch {exec env -C $dir {*}$args >& [file join $dir $log]} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        error "dims: [lindex $args 0] could not be run: $message"
    }
    return 0
}

proc ::harc::dims::readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The compiler's messages on the kit models (timing checks, edge-sensitive
# paths) are expected and go to compile.log; only the status is judged.
# Earlier files of the folder are removed first, so that a failed step
# cannot leave an old result to be read.
proc ::harc::dims::simulate {dir style tables} {
    style $style
    set models [models]
    set iverilog [program iverilog]
    set vvp [program vvp]
    set text [testbench $style $tables]

    set dir [file normalize $dir]
    file mkdir $dir
    foreach name {bench.v bench.vvp compile.log steps.log} {
        file delete [file join $dir $name]
    }
    set channel [open [file join $dir bench.v] w]
    puts -nonewline $channel $text
    close $channel

    set status [execute $dir compile.log $iverilog -gspecify -s ${style}_bench -o bench.vvp bench.v {*}$models]
    if {$status != 0} {
        error "dims: iverilog stopped with status $status, see [file join $dir compile.log]"
    }
    set status [execute $dir steps.log $vvp -n bench.vvp]
    if {$status != 0} {
        error "dims: vvp stopped with status $status, see [file join $dir steps.log]"
    }
    return [readText [file join $dir steps.log]]
}

# Every line must be a step or the closing count, which must come last
# and match the number of steps.
proc ::harc::dims::readSteps {text} {
    set pattern {^([01]{4}) (start|[01]{2} (?:ab|ba) [ab]_(?:data|spacer)) a=([01xz])([01xz]) b=([01xz])([01xz]) q=([01xz])([01xz]) events=([0-9]+),([0-9]+)$}
    set records {}
    set ended 0
    set number 0
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    foreach line [split $text \n] {
        incr number
        if {$ended} {
            error "dims: line $number comes after the closing count: $line"
        }
        if {[regexp {^end ([0-9]+)$} $line -> count]} {
            if {$count != [llength $records]} {
                error "dims: the bench counts $count steps but printed [llength $records]"
            }
            set ended 1
            continue
        }
        if {![regexp $pattern $line -> bits step at af bt bf qt qf eventsT eventsF]} {
            error "dims: line $number is not a step: $line"
        }
        lappend records [dict create function $bits step $step a [list $at $af] \
            b [list $bt $bf] q [list $qt $qf] events [list $eventsT $eventsF]]
    }
    if {!$ended} {
        error "dims: the bench output ends before its closing count"
    }
    return $records
}

# For each table: the pairs whose eight steps pass, whether the opening
# spacer passes, and the failing steps with the reason.
proc ::harc::dims::judge {style tables records} {
    style $style
    set lines [dict create]
    foreach record $records {
        set bits [dict get $record function]
        set step [dict get $record step]
        if {$bits ni $tables} {
            error "dims: a line for function $bits, which was not asked for"
        }
        if {[dict exists $lines $bits $step]} {
            error "dims: two lines for function $bits at step $step"
        }
        dict set lines $bits $step $record
    }

    set results [dict create]
    foreach bits $tables {
        set failures {}
        set failedPairs {}
        set start 1
        foreach step [sequence] {
            lassign $step label pair position a b
            set problems [judgeStep $style $bits $step $lines]
            if {![llength $problems]} continue
            lappend failures "$label: [join $problems {, }]"
            if {$pair eq ""} {
                set start 0
            } elseif {$pair ni $failedPairs} {
                lappend failedPairs $pair
            }
        }
        dict set results $bits [dict create pairs [expr {4 - [llength $failedPairs]}] \
            start $start failures $failures]
    }
    return $results
}

proc ::harc::dims::judgeStep {style bits step lines} {
    lassign $step label pair position a b
    if {![dict exists $lines $bits $label]} {
        return [list "no line"]
    }
    set record [dict get $lines $bits $label]
    set problems {}
    foreach channel {a b} {
        set value [decode $style {*}[dict get $record $channel]]
        if {$value ne [set $channel]} {
            lappend problems "$channel reads $value, expected [set $channel]"
        }
    }

    set expected spacer
    if {$position in {2 3}} {
        set expected [value $bits {*}[split $pair ""]]
    }
    set value [decode $style {*}[dict get $record q]]
    if {$value ne $expected} {
        lappend problems "q reads $value, expected $expected"
    }

    # the opening step counts the events from the unknown state
    if {$position > 0} {
        set events [tcl::mathop::+ {*}[dict get $record events]]
        set wanted [expr {$position in {2 4} ? 1 : 0}]
        if {$events != $wanted} {
            lappend problems "events on q: $events, expected $wanted"
        }
    }
    return $problems
}

proc ::harc::dims::check {dir style tables} {
    set tables [lmap text $tables {table $text}]
    return [judge $style $tables [readSteps [simulate $dir $style $tables]]]
}

proc ::harc::dims::passed {result} {
    return [expr {![llength [dict get $result failures]]}]
}

proc ::harc::dims::summary {result} {
    set pairs "[dict get $result pairs]/4 pairs"
    set failures [dict get $result failures]
    if {![llength $failures]} {
        return "$pairs, spacers"
    }
    set count [llength $failures]
    return "$pairs, $count [expr {$count == 1 ? {step fails} : {steps fail}}], first [lindex $failures 0]"
}
