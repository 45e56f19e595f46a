namespace eval ::harc::spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit ihp-sg13g2
    variable runs 0

    variable corners {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
    variable modelFile cornerMOSlv.lib

    # a measure value is a plain decimal number with an optional exponent,
    # the only form ngspice prints; scale suffixes are refused because in
    # SPICE 1M reads as milli, not mega
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable name {[A-Za-z_][A-Za-z0-9_.#]*(?:\([A-Za-z0-9_.#,]+\))?}

    # lines that mark a failed run, matched without case
    variable problems {
        {^\s*error\M}
        {\merror:}
        {could not find a valid modelname}
        {unable to find definition}
        {no such vector}
        {is not available or has zero length}
        {\mfailed\M}
        {timestep too small}
        {singular matrix}
        {simulation interrupted}
        {is not a valid .*line}
    }

    # cards a netlist may hold outside its subcircuits
    variable controls {.end .include .lib .param .option .options .global .temp}

    namespace export run batch models parse subcircuits subcircuit
}

# kit and environment

proc ::harc::spice::kitDirectory {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "spice: PDK_ROOT is not set, so the $kit models cannot be found"
    }
    return [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
}

# The kit's .spiceinit finds its OSDI models through $PDK_ROOT/$PDK. A wrong
# PDK is reported and never corrected here, because the caller's environment
# is broken and every other tool it starts would inherit the same value.
proc ::harc::spice::checkEnvironment {} {
    variable kit
    set ngspiceDir [kitDirectory]
    if {![info exists ::env(PDK)]} {
        error "spice: PDK is not set; export PDK=$kit, because the kit's\
            .spiceinit loads its OSDI models through \$PDK_ROOT/\$PDK"
    }
    if {$::env(PDK) ne $kit} {
        error "spice: PDK is '$::env(PDK)', expected $kit; the kit's\
            .spiceinit would load the OSDI models of \$PDK_ROOT/$::env(PDK)"
    }
    set init [file join $ngspiceDir .spiceinit]
    if {![file readable $init]} {
        error "spice: the kit's ngspice setup $init cannot be read"
    }
    return $init
}

proc ::harc::spice::program {} {
    if {[info exists ::env(PATH)]} {
        foreach directory [split $::env(PATH) :] {
            if {$directory eq ""} {
                continue
            }
            set candidate [file join $directory ngspice]
            if {[file isfile $candidate] && [file executable $candidate]} {
                return $candidate
            }
        }
    }
    error "spice: ngspice is not on PATH"
}

proc ::harc::spice::models {corner} {
    variable corners
    variable modelFile
    if {![dict exists $corners $corner]} {
        error "spice: unknown corner '$corner', expected one of\
            [join [dict keys $corners] {, }]"
    }
    set section [dict get $corners $corner]
    set path [file join [kitDirectory] models $modelFile]
    if {[catch {open $path} channel]} {
        error "spice: cannot read the kit's model file $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*\$" $text]} {
        error "spice: $path has no section $section"
    }
    return ".lib $modelFile $section"
}

# run folder

proc ::harc::spice::prepare {dir} {
    variable root
    variable runs
    set init [checkEnvironment]
    set ngspice [program]

    if {$dir eq ""} {
        set base [file join $root build spice]
        while 1 {
            set dir [file join $base run-[pid]-[incr runs]]
            if {![file exists $dir]} {
                break
            }
        }
    }
    set dir [file normalize $dir]
    file mkdir $dir

    set channel [open $init]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [string trimright $text]
    puts $channel ""
    puts $channel "* one thread for each run"
    puts $channel "set num_threads=1"
    close $channel
    return [list $dir $ngspice]
}

proc ::harc::spice::checkDeck {deck} {
    if {![file isfile $deck] || ![file readable $deck]} {
        error "spice: deck $deck not found"
    }
    return [file normalize $deck]
}

# Stdout is line-buffered through stdbuf so that error lines on stderr land
# next to the run that printed them in the shared log.
proc ::harc::spice::simulate {dir ngspice deck log} {
    set status 0
    if {[catch {
        exec env -C $dir OMP_NUM_THREADS=1 stdbuf -oL -eL $ngspice -b $deck >& $log
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error "spice: ngspice could not be started on $deck: $message"
        }
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [list $status $text]
}

# options of a command, with defaults, a dict of option and value
proc ::harc::spice::readOptions {command arguments defaults} {
    set values $defaults
    set names [dict keys $defaults]
    if {[llength $arguments] % 2} {
        error "$command expects option value pairs, got '$arguments'"
    }
    foreach {option value} $arguments {
        if {$option ni $names} {
            error "$command has no option '$option', expected [join $names {, }]"
        }
        dict set values $option $value
    }
    if {"-limit" in $names} {
        set limit [dict get $values -limit]
        if {$limit ne "" && !([string is digit -strict $limit] && $limit > 0)} {
            error "spice: -limit must be a positive count of points, got '$limit'"
        }
    }
    return $values
}

# subcircuits

# Subcircuits of a SPICE file, or of a text named what in messages, keyed
# by their names in lower case. Each holds its name and ports as written,
# the line of its .subckt card and its cards as {line words}.
proc ::harc::spice::subcircuits {args} {
    set usage "spice: subcircuits expects PATH or -text TEXT ?WHAT?"
    if {[lindex $args 0] eq "-text"} {
        if {[llength $args] ni {2 3}} {
            error $usage
        }
        lassign [lrange $args 1 end] text what
        if {[llength $args] == 2} {
            set what text
        }
        return [readSubcircuits $text $what]
    }
    if {[llength $args] != 1} {
        error $usage
    }
    set path [lindex $args 0]
    if {[catch {open $path} channel] || [catch {read $channel} text]} {
        catch {close $channel}
        error "spice: $path cannot be read"
    }
    close $channel
    return [readSubcircuits $text $path]
}

proc ::harc::spice::subcircuit {path name} {
    set circuits [subcircuits $path]
    set key [string tolower $name]
    if {![dict exists $circuits $key]} {
        error "spice: $path has no .subckt $name"
    }
    return [dict get $circuits $key]
}

# cards with the line they start on, continuations joined; a deck's first
# line is its title
proc ::harc::spice::cards {text what {title 0}} {
    set cards {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {($title && $lineNumber == 1) || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "spice: $what line $lineNumber: a continuation with nothing before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $lineNumber $line]
    }
    return $cards
}

proc ::harc::spice::readSubcircuits {text what} {
    variable controls
    set cards [cards $text $what]

    set found [dict create]
    set current ""
    foreach card $cards {
        lassign $card lineNumber line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[llength $words] < 2} {
                error "spice: $what line $lineNumber: .subckt without a name"
            }
            set name [lindex $words 1]
            if {$current ne ""} {
                error "spice: $what line $lineNumber: .subckt $name before the .ends of\
                    [dict get $found $current name]"
            }
            set current [string tolower $name]
            if {[dict exists $found $current]} {
                error "spice: $what line $lineNumber: subcircuit $name is defined twice,\
                    first on line [dict get $found $current line]"
            }
            dict set found $current [dict create name $name ports [lrange $words 2 end] \
                line $lineNumber cards {}]
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "spice: $what line $lineNumber: .ends without .subckt"
            }
            dict set found $current cards $body
            set current ""
        } elseif {$current ne ""} {
            lappend body [list $lineNumber $words]
        } elseif {$keyword ni $controls} {
            error "spice: $what line $lineNumber: a card outside every subcircuit: $line"
        }
    }
    if {$current ne ""} {
        error "spice: $what line [dict get $found $current line]: subcircuit\
            [dict get $found $current name] has no .ends"
    }
    return $found
}

# measure lines

proc ::harc::spice::isNumber {text} {
    variable number
    return [regexp "^$number\$" $text]
}

# Reads ngspice output. Lines of the form "name = value", with optional
# "key= value" fields after it as .meas prints them, are measures. Names are
# returned in lower case. The result is a dict with keys measures, problems
# (line number and text) and points (data rows of every analysis).
proc ::harc::spice::readOutput {text} {
    variable number
    variable name
    variable problems
    set measures [dict create]
    set found {}
    set points {}
    set lines [split $text \n]
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set line [string trimright $line]

        if {[regexp {^\s*No\. of Data Rows\s*:\s*([0-9]+)\s*$} $line -> rows]} {
            lappend points $rows
            continue
        }

        # the resource report of batch mode has one single-word line
        if {[regexp {^Stack = [0-9]+ bytes\.$} $line]} {
            continue
        }

        if {[regexp {^\s*([^\s=]+)\s*=\s*(.*)$} $line -> key rest]} {
            set key [string tolower $key]
            if {[regexp -nocase {^failed\M} $rest]} {
                lappend found $lineNumber "measure $key failed"
                continue
            }
            set fields "(?:\\s+\[A-Za-z_\]+=\\s*$number)*"
            if {![regexp "^$name\$" $key]
                    || ![regexp "^($number)$fields\\s*\$" $rest -> value]} {
                lappend found $lineNumber "line does not parse as a measure: $line"
                continue
            }
            if {[dict exists $measures $key]} {
                lappend found $lineNumber "measure $key printed more than once"
                continue
            }
            dict set measures $key $value
            continue
        }

        foreach pattern $problems {
            if {[regexp -nocase $pattern $line]} {
                set message [string trim $line]

                # "Error on line 4 or its substitute:" and the like give the
                # deck line and the reason on the next two lines
                if {[string index $message end] eq ":"} {
                    set detail [lmap next [lrange $lines $lineNumber $lineNumber+1] {
                        string trim $next
                    }]
                    append message " " [join $detail " / "]
                }
                lappend found $lineNumber $message
                break
            }
        }
    }
    return [dict create measures $measures problems $found points $points]
}

proc ::harc::spice::check {result what limit require} {
    set messages {}
    foreach {lineNumber message} [dict get $result problems] {
        if {$lineNumber > 0} {
            set message "line $lineNumber: $message"
        }
        lappend messages $message
    }
    if {$limit ne ""} {
        foreach rows [dict get $result points] {
            if {$rows > $limit} {
                lappend messages "an analysis took $rows points, above the limit of $limit"
            }
        }
    }
    foreach key $require {
        if {![dict exists $result measures [string tolower $key]]} {
            lappend messages "required measure $key is missing"
        }
    }
    if {[llength $messages]} {
        if {[llength $messages] > 6} {
            set more [expr {[llength $messages] - 6}]
            set messages [lrange $messages 0 5]
            lappend messages "and $more more"
        }
        error "spice: $what failed:\n  [join $messages "\n  "]"
    }
    return [dict get $result measures]
}

proc ::harc::spice::parse {text args} {
    set options [readOptions "spice parse" $args {-limit "" -require {}}]
    return [check [readOutput $text] "ngspice output" \
        [dict get $options -limit] [dict get $options -require]]
}

# single run

# -limit caps the points of every analysis and is checked once the run is
# over. ngspice has no step cap of its own (it ignores itl5), so the deck's
# stop time is what bounds a run.
proc ::harc::spice::run {deck args} {
    set options [readOptions "spice run" $args {-dir "" -limit "" -require {}}]
    set deck [checkDeck $deck]
    lassign [prepare [dict get $options -dir]] dir ngspice
    set log [file join $dir ngspice.log]

    lassign [simulate $dir $ngspice $deck $log] status text
    set result [readOutput $text]
    set what "run of $deck (log $log)"
    if {$status != 0} {
        dict lappend result problems 0 "ngspice exited with status $status"
    }
    return [check $result $what [dict get $options -limit] [dict get $options -require]]
}

# batched runs

# One ngspice process loads the deck once and repeats its analysis for every
# entry of runs, a list of dicts of .param names and values, with alterparam
# and reset. The result holds one item for each run, "ok MEASURES" or
# "failed MESSAGE MEASURES", the latter with what the run did print. A
# failed run is a result the caller must report, not an error, so that one
# bad point does not cost the rest of the batch.
proc ::harc::spice::batch {deck runs args} {
    set options [readOptions "spice batch" $args {-dir "" -limit "" -require {}}]
    set deck [checkDeck $deck]
    if {[llength $runs] == 0} {
        error "spice: batch of $deck has no runs"
    }

    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*\.control\M} $text]} {
        error "spice: batch deck $deck must not hold a .control section"
    }
    if {[regexp {[\s"]} $deck]} {
        error "spice: batch deck path '$deck' holds a space or quote"
    }

    set commands [list "source $deck"]
    set index 0
    foreach parameters $runs {
        incr index
        if {[catch {dict size $parameters}]} {
            error "spice: run $index of the batch is not a dict: '$parameters'"
        }
        lappend commands "echo \"@harc run $index\""
        dict for {parameter value} $parameters {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $parameter]} {
                error "spice: run $index has a bad parameter name '$parameter'"
            }
            if {![isNumber $value]} {
                error "spice: run $index gives $parameter the value '$value',\
                    which is not a plain number"
            }
            lappend commands "alterparam $parameter=$value"
        }
        lappend commands reset run
    }
    lappend commands "echo \"@harc end\"" quit

    lassign [prepare [dict get $options -dir]] dir ngspice
    set wrapper [file join $dir batch.cir]
    set channel [open $wrapper w]
    puts $channel "* harc batch"
    puts $channel .control
    puts $channel [join $commands \n]
    puts $channel .endc
    puts $channel .end
    close $channel

    set log [file join $dir ngspice.log]
    lassign [simulate $dir $ngspice $wrapper $log] status text
    if {$status != 0} {
        error "spice: batch of $deck: ngspice exited with status $status (log $log)"
    }

    # split the log at the run markers
    set parts [dict create]
    set current 0
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^@harc run ([0-9]+)\s*$} $line -> current]} {
            dict set parts $current ""
            continue
        }
        if {[regexp {^@harc end\s*$} $line]} {
            set ended 1
            set current end
            continue
        }
        dict append parts $current $line\n
    }

    set preamble [readOutput [expr {[dict exists $parts 0] ? [dict get $parts 0] : ""}]]
    check $preamble "loading $deck (log $log)" "" {}
    if {!$ended} {
        error "spice: batch of $deck stopped before its end (log $log)"
    }

    set results {}
    for {set index 1} {$index <= [llength $runs]} {incr index} {
        if {![dict exists $parts $index]} {
            error "spice: batch of $deck has no output for run $index (log $log)"
        }
        set result [readOutput [dict get $parts $index]]
        if {[llength [dict get $result points]] == 0} {
            dict lappend result problems 0 "no analysis ran"
        }
        if {[catch {
            check $result "run $index of $deck (log $log)" \
                [dict get $options -limit] [dict get $options -require]
        } outcome]} {
            lappend results [list failed $outcome [dict get $result measures]]
        } else {
            lappend results [list ok $outcome]
        }
    }
    return $results
}

# sessions

# A session keeps one ngspice process in pipe mode on a loaded deck, so
# that a search can choose each run from the last one without loading the
# models again. ask sends commands and reads up to a marker; its result is
# "ok MEASURES" or "failed MESSAGE", as a batched run's is. The prompt
# lines that echo each command are dropped before the output is read.
proc ::harc::spice::start {deck args} {
    set options [readOptions "spice start" $args {-dir ""}]
    set deck [checkDeck $deck]
    if {[regexp {[\s"]} $deck]} {
        error "spice: session deck path '$deck' holds a space or quote"
    }
    lassign [prepare [dict get $options -dir]] dir ngspice
    set log [file join $dir ngspice.log]
    set channel [open |[list env -C $dir OMP_NUM_THREADS=1 stdbuf -oL -eL $ngspice -p 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel deck $deck log $log asked 0 dir $dir]
    set logChannel [open $log w]
    close $logChannel
    lassign [exchange $session [list "source $deck"]] session text
    check [readOutput $text] "loading $deck (log $log)" "" {}
    return $session
}

proc ::harc::spice::exchange {session commands} {
    set channel [dict get $session channel]
    set asked [dict get $session asked]
    incr asked
    dict set session asked $asked
    set marker "@harc ask $asked"
    foreach command $commands {
        if {[string first \n $command] >= 0} {
            error "spice: a session command holds a line break: '$command'"
        }
        puts $channel $command
    }
    puts $channel "echo \"$marker\""
    flush $channel

    set text ""
    set found 0
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            set found 1
            break
        }
        if {[regexp {^ngspice [0-9]+ -> } $line]} {
            continue
        }
        append text $line\n
    }
    set logChannel [open [dict get $session log] a]
    puts $logChannel "* ask $asked\n[join $commands \n]\n* output\n$text"
    close $logChannel
    if {!$found} {
        catch {close $channel}
        error "spice: the session on [dict get $session deck] ended before its answer\
            (log [dict get $session log])"
    }
    return [list $session $text]
}

# -limit caps the points of every analysis, -require names the measures
# that must be present
proc ::harc::spice::ask {sessionName commands args} {
    upvar 1 $sessionName session
    set options [readOptions "spice ask" $args {-limit "" -require {}}]
    lassign [exchange $session $commands] session text
    set result [readOutput $text]
    if {[llength [dict get $result points]] == 0} {
        dict lappend result problems 0 "no analysis ran"
    }
    if {[catch {
        check $result "ask [dict get $session asked] of [dict get $session deck] (log [dict get $session log])" \
            [dict get $options -limit] [dict get $options -require]
    } outcome]} {
        return [list failed $outcome]
    }
    return [list ok $outcome]
}

proc ::harc::spice::stop {session} {
    set channel [dict get $session channel]
    if {[catch {puts $channel quit; flush $channel; read $channel} message]
            || [catch {close $channel} message]} {
        error "spice: the session on [dict get $session deck] ended badly: $message"
    }
}
