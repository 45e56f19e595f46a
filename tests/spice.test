package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc spice.tcl]

set spiceCases [file join $root tests cases spice]

# other sessions may run this file at the same time, so each has its own folder
set spiceWork [file join $root build tests spice-[pid]]
file delete -force $spiceWork
file mkdir $spiceWork

proc spiceDeck {name} {
    return [file join $::spiceCases $name]
}

# Every run of these tests sets the environment the Makefile exports and
# restores the caller's afterwards.
proc spiceEnvironment {changes body} {
    set saved {}
    foreach {variable value} $changes {
        if {[info exists ::env($variable)]} {
            dict set saved $variable [list 1 $::env($variable)]
        } else {
            dict set saved $variable [list 0 {}]
        }
        if {$value eq "-unset"} {
            unset -nocomplain ::env($variable)
        } else {
            set ::env($variable) $value
        }
    }
    catch {uplevel 1 $body} result options
    dict for {variable state} $saved {
        lassign $state existed value
        if {$existed} {
            set ::env($variable) $value
        } else {
            unset -nocomplain ::env($variable)
        }
    }
    return -options $options $result
}

proc spiceRun {name args} {
    spiceEnvironment {PDK ihp-sg13g2} {
        harc::spice::run [spiceDeck $name] {*}$args
    }
}

proc spiceTimed {label body} {
    set start [clock milliseconds]
    catch {uplevel 1 $body} result options
    lappend ::spiceTimings $label [expr {[clock milliseconds] - $start}]
    return -options $options $result
}
set spiceTimings {}

# hand estimate of the nmos drain current
#
# Velocity-saturated square law, Id = W Cinv vsat Vov^2 / (Vov + Ec Leff),
# with Ec = 2 vsat / mu. The kit's parameter file gives tox 2.24 nm and an
# overlap of 29 nm at each end. Inversion-layer and poly depletion add about
# 0.7 nm, mu is taken as 250 cm2/Vs at full gate drive, vsat 1e5 m/s and the
# threshold 0.45 V. The result is about 0.50 mA for W 1 um at 1.2 V.
set spiceEstimate [apply {{} {
    set cinv [expr {3.9 * 8.854e-12 / (2.24e-9 + 0.7e-9)}]
    set vsat 1e5
    set mobility 0.025
    set leff [expr {0.13e-6 - 2 * 29e-9}]
    set overdrive [expr {1.2 - 0.45}]
    set field [expr {2 * $vsat / $mobility}]
    expr {1e-6 * $cinv * $vsat * $overdrive ** 2 / ($overdrive + $field * $leff)}
}}]

# models

test spice-models-1 {every corner maps to its section of cornerMOSlv.lib} -body {
    lmap corner {tt ss ff sf fs} {harc::spice::models $corner}
} -result {{.lib cornerMOSlv.lib mos_tt} {.lib cornerMOSlv.lib mos_ss} {.lib cornerMOSlv.lib mos_ff} {.lib cornerMOSlv.lib mos_sf} {.lib cornerMOSlv.lib mos_fs}}

test spice-models-2 {an unknown corner fails} -body {
    harc::spice::models typ
} -returnCodes error -match glob -result {*unknown corner 'typ'*}

test spice-models-3 {corner names are exact} -body {
    harc::spice::models TT
} -returnCodes error -match glob -result {*unknown corner 'TT'*}

test spice-models-4 {an empty corner fails} -body {
    harc::spice::models ""
} -returnCodes error -match glob -result {*unknown corner ''*}

test spice-models-5 {the test decks use the line models gives} -body {
    set channel [open [spiceDeck nmos_op.cir]]
    set text [read $channel]
    close $channel
    expr {[string first [harc::spice::models tt] $text] > 0}
} -result 1

test spice-models-6 {PDK_ROOT unset fails} -body {
    spiceEnvironment {PDK_ROOT -unset} {harc::spice::models tt}
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test spice-models-7 {a model file without the corner's section fails} -body {
    spiceEnvironment [list PDK_ROOT [spiceDeck garbled_kit]] {
        list [harc::spice::models tt] [catch {harc::spice::models ss} message] $message
    }
} -match glob -result {{.lib cornerMOSlv.lib mos_tt} 1 {*cornerMOSlv.lib has no section mos_ss}}

test spice-models-8 {a kit without the model file fails} -body {
    spiceEnvironment [list PDK_ROOT $spiceWork] {harc::spice::models tt}
} -returnCodes error -match glob -result {*cannot read the kit's model file*}

# single runs

test spice-run-1 {nmos drain current within a factor of 2 of the hand estimate} -body {
    set measures [spiceTimed nmos_op {spiceRun nmos_op.cir -dir [file join $spiceWork nmos] -require {id threads}}]
    set current [dict get $measures id]
    list [expr {$current > $spiceEstimate / 2 && $current < $spiceEstimate * 2}] \
        [dict get $measures threads]
} -result {1 1}

test spice-run-2 {the run folder holds the kit setup and one thread} -body {
    set channel [open [file join $spiceWork nmos .spiceinit]]
    set text [read $channel]
    close $channel
    list [regexp {osdi\s+'\$PDK_ROOT/\$PDK/libs.tech/ngspice/osdi/psp103.osdi'} $text] \
        [regexp -line {^set num_threads=1$} $text] \
        [file exists [file join $spiceWork nmos ngspice.log]]
} -result {1 1 1}

test spice-run-3 {PDK unset fails and names PDK} -body {
    spiceEnvironment {PDK -unset} {
        harc::spice::run [spiceDeck nmos_op.cir] -dir [file join $spiceWork unset]
    }
} -returnCodes error -match glob -result {*PDK is not set*}

test spice-run-4 {a wrong PDK fails and is left as it is} -body {
    spiceEnvironment {PDK nokit} {
        list [catch {harc::spice::run [spiceDeck nmos_op.cir] -dir [file join $spiceWork nokit]} message] \
            $message $::env(PDK)
    }
} -match glob -result {1 {*PDK is 'nokit', expected ihp-sg13g2*} nokit}

test spice-run-5 {the machine's own PDK value fails} -body {
    spiceEnvironment {PDK sky130A} {
        harc::spice::run [spiceDeck nmos_op.cir] -dir [file join $spiceWork machine]
    }
} -returnCodes error -match glob -result {*PDK is 'sky130A'*}

test spice-run-6 {an empty PDK fails} -body {
    spiceEnvironment {PDK ""} {
        harc::spice::run [spiceDeck nmos_op.cir] -dir [file join $spiceWork empty]
    }
} -returnCodes error -match glob -result {*PDK is '', expected*}

test spice-run-7 {PDK_ROOT unset fails} -body {
    spiceEnvironment {PDK ihp-sg13g2 PDK_ROOT -unset} {
        harc::spice::run [spiceDeck nmos_op.cir] -dir [file join $spiceWork noroot]
    }
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test spice-run-8 {a kit without its ngspice setup fails} -body {
    spiceEnvironment [list PDK ihp-sg13g2 PDK_ROOT [spiceDeck garbled_kit]] {
        harc::spice::run [spiceDeck nmos_op.cir] -dir [file join $spiceWork nosetup]
    }
} -returnCodes error -match glob -result {*the kit's ngspice setup *.spiceinit cannot be read}

test spice-run-9 {a syntax error fails} -body {
    spiceTimed syntax_error {spiceRun syntax_error.cir -dir [file join $spiceWork syntax]}
} -returnCodes error -match glob -result {*syntax_error.cir*failed*Error on line 4*unknown parameter (junk)*}

test spice-run-10 {a model that does not exist fails} -body {
    spiceTimed unknown_model {spiceRun unknown_model.cir -dir [file join $spiceWork model]}
} -returnCodes error -match glob -result {*could not find a valid modelname*}

test spice-run-11 {a missing deck fails} -body {
    spiceRun no_such_deck.cir -dir [file join $spiceWork missing]
} -returnCodes error -match glob -result {*deck *no_such_deck.cir not found*}

test spice-run-12 {a failing required measure fails} -body {
    spiceTimed meas_fails {spiceRun meas_fails.cir -dir [file join $spiceWork meas] -require tplh}
} -returnCodes error -match glob -result {*failed*required measure tplh is missing*}

test spice-run-13 {a failing measure fails when not required} -body {
    spiceRun meas_fails.cir -dir [file join $spiceWork meas]
} -returnCodes error -match glob -result {*tplh*failed!*}

test spice-run-14 {a required measure the deck never prints fails} -body {
    spiceRun nmos_op.cir -dir [file join $spiceWork nmos] -require {id idsat}
} -returnCodes error -match glob -result {*required measure idsat is missing*}

test spice-run-15 {ngspice missing from PATH fails} -body {
    file mkdir [file join $spiceWork emptybin]
    spiceEnvironment [list PDK ihp-sg13g2 PATH [file join $spiceWork emptybin]] {
        harc::spice::run [spiceDeck nmos_op.cir] -dir [file join $spiceWork nopath]
    }
} -returnCodes error -match glob -result {*ngspice is not on PATH*}

test spice-run-16 {transient measures of an inverter} -body {
    set measures [spiceTimed inverter {spiceRun inverter.cir -dir [file join $spiceWork inverter] -require {tphl vmin}}]
    list [expr {[dict get $measures tphl] > 5e-12 && [dict get $measures tphl] < 100e-12}] \
        [expr {abs([dict get $measures vmin]) < 0.01}]
} -result {1 1}

test spice-run-17 {the point limit passes at the count and fails one below} -body {
    spiceRun inverter.cir -dir [file join $spiceWork limit]
    set channel [open [file join $spiceWork limit ngspice.log]]
    regexp {No\. of Data Rows : ([0-9]+)} [read $channel] -> rows
    close $channel
    spiceRun inverter.cir -dir [file join $spiceWork limit] -limit $rows
    list [catch {spiceTimed inverter_limit {spiceRun inverter.cir -dir [file join $spiceWork limit] -limit [expr {$rows - 1}]}} message] \
        [string match "*took $rows points, above the limit of [expr {$rows - 1}]*" $message]
} -result {1 1}

test spice-run-18 {a bad limit fails} -body {
    spiceRun inverter.cir -dir [file join $spiceWork limit] -limit 0
} -returnCodes error -match glob -result {*-limit must be a positive count*}

test spice-run-19 {an unknown option fails} -body {
    spiceRun inverter.cir -timeout 10
} -returnCodes error -match glob -result {*no option '-timeout'*}

test spice-run-20 {a run without -dir gets a fresh folder under build/spice} -body {
    set pattern run-[pid]-*
    set before [glob -nocomplain -directory [file join $root build spice] $pattern]
    spiceRun nmos_op.cir -require id
    set after [glob -nocomplain -directory [file join $root build spice] $pattern]
    set new [lmap folder $after {
        if {$folder in $before} continue
        set folder
    }]
    set result [list [llength $new] [file exists [file join [lindex $new 0] ngspice.log]]]
    file delete -force {*}$new
    set result
} -result {1 1}

# measure lines

test spice-parse-1 {good lines as ngspice prints them} -body {
    harc::spice::parse [join {
        {No. of Data Rows : 414}
        {  Measurements for Transient Analysis}
        {tphl                =  2.477716e-11 targ=  1.347772e-10 trig=  1.100000e-10}
        {vmin                =  8.976780e-09 at=  2.605000e-10}
        {id = 4.005261e-04}
        {idx = 0.000400526}
        {count = 3}
        {v(out) = -1.2E+00}
        {Total analysis time (seconds) = 0.0181249}
        {Maximum ngspice program size =   23.617 MB.}
        {Note: Simulation executed from .control section }
    } \n]
} -result {tphl 2.477716e-11 vmin 8.976780e-09 id 4.005261e-04 idx 0.000400526 count 3 v(out) -1.2E+00}

test spice-parse-2 {names come back in lower case and are required without case} -body {
    harc::spice::parse "TPHL = 1e-11" -require TPHL
} -result {tphl 1e-11}

test spice-parse-3 {a garbled value next to a good line fails} -body {
    harc::spice::parse "tphl = 2.47e-11\nvmin = 8.9x7e-09 at= 2.6e-10"
} -returnCodes error -match glob -result {*line 2: line does not parse as a measure: vmin = 8.9x7e-09*}

test spice-parse-4 {a truncated line next to a good one fails} -body {
    harc::spice::parse "tphl = 2.47e-11\nvmin =   "
} -returnCodes error -match glob -result {*line 2: line does not parse*}

test spice-parse-5 {scale suffixes are refused} -body {
    harc::spice::parse "tphl = 24.7p"
} -returnCodes error -match glob -result {*does not parse as a measure: tphl = 24.7p*}

test spice-parse-6 {units after the value are refused} -body {
    harc::spice::parse "id = 4e-4 A"
} -returnCodes error -match glob -result {*does not parse*}

test spice-parse-7 {nan, inf and complex values are refused} -body {
    lmap line {{x = nan} {x = inf} {x = -1.#INF} {v(out) = 1.0e+00,-2.0e-01}} {
        catch {harc::spice::parse $line}
    }
} -result {1 1 1 1}

test spice-parse-8 {a field after the value must be a number} -body {
    harc::spice::parse "vmin = 8.9e-09 at= soon"
} -returnCodes error -match glob -result {*does not parse*}

test spice-parse-9 {a measure reported as failed fails} -body {
    harc::spice::parse "tphl = 2.47e-11\ntplh = failed"
} -returnCodes error -match glob -result {*measure tplh failed*}

test spice-parse-10 {a measure printed twice fails} -body {
    harc::spice::parse "tphl = 2.47e-11\ntphl = 2.47e-11"
} -returnCodes error -match glob -result {*measure tphl printed more than once*}

test spice-parse-11 {a name that is an expression fails} -body {
    harc::spice::parse "-i(vd) = 4e-4"
} -returnCodes error -match glob -result {*does not parse*}

test spice-parse-12 {every kind of error line fails next to a good measure} -body {
    lmap line {
        {Error: measure  tnever  when(WHEN) : out of interval}
        { .meas tran tnever when v(y)=0.6 rise=1 failed!}
        {ERROR, library file cornerMOSlv.lib not found}
        {Error on line 4 or its substitute:}
        {Fatal error: no circuit loaded}
        {could not find a valid modelname}
        {Unable to find definition of model nokit}
        {Error: no such vector nothere}
        {Warning from checkvalid: vector nothere is not available or has zero length.}
        {doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node "y"}
        {Warning: singular matrix:  check node b}
        {Warning: Dynamic gmin stepping failed}
        {    Simulation interrupted due to error!}
        {Warning: 'r1 d' is not a valid resistor instance line, ignored!}
    } {
        catch {harc::spice::parse "tphl = 2.47e-11\n$line"}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test spice-parse-13 {empty output gives no measures} -body {
    harc::spice::parse ""
} -result {}

test spice-parse-14 {empty output fails a required measure} -body {
    harc::spice::parse "" -require tphl
} -returnCodes error -match glob -result {*required measure tphl is missing*}

test spice-parse-15 {the point limit on output text} -body {
    list [harc::spice::parse "No. of Data Rows : 414\nx = 1" -limit 414] \
        [catch {harc::spice::parse "No. of Data Rows : 414\nx = 1" -limit 413}]
} -result {{x 1} 1}

# batched runs

test spice-batch-1 {one process, three runs, the middle one failing its measure} -body {
    set results [spiceTimed batch_of_3 {
        spiceEnvironment {PDK ihp-sg13g2} {
            harc::spice::batch [spiceDeck inverter.cir] {{vdd 1.2} {vdd 0.2} {vdd 1.0}} \
                -dir [file join $spiceWork batch] -require {tphl vmin}
        }
    }]
    set single [spiceRun inverter.cir -dir [file join $spiceWork inverter] -require tphl]
    list [lmap result $results {lindex $result 0}] \
        [expr {[dict get [lindex $results 0 1] tphl] == [dict get $single tphl]}] \
        [expr {[dict get [lindex $results 2 1] tphl] > [dict get $single tphl]}] \
        [string match "*run 2 of*tphl*failed*" [lindex $results 1 1]]
} -result {{ok failed ok} 1 1 1}

test spice-batch-2 {a batch checks PDK too} -body {
    spiceEnvironment {PDK nokit} {
        harc::spice::batch [spiceDeck inverter.cir] {{vdd 1.2}} -dir [file join $spiceWork batch]
    }
} -returnCodes error -match glob -result {*PDK is 'nokit'*}

test spice-batch-3 {a deck that fails to load fails the batch} -body {
    spiceEnvironment {PDK ihp-sg13g2} {
        harc::spice::batch [spiceDeck batch_unknown_model.cir] {{vdd 1.2}} -dir [file join $spiceWork batchmodel]
    }
} -returnCodes error -match glob -result {*loading*could not find a valid modelname*}

test spice-batch-4 {a deck with a control section is refused} -body {
    spiceEnvironment {PDK ihp-sg13g2} {
        harc::spice::batch [spiceDeck nmos_op.cir] {{vdd 1.2}} -dir [file join $spiceWork batchcontrol]
    }
} -returnCodes error -match glob -result {*must not hold a .control section*}

test spice-batch-5 {a parameter value with a suffix is refused} -body {
    spiceEnvironment {PDK ihp-sg13g2} {
        harc::spice::batch [spiceDeck inverter.cir] {{vdd 1.2} {vdd 1.1meg}} -dir [file join $spiceWork batch]
    }
} -returnCodes error -match glob -result {*run 2 gives vdd the value '1.1meg'*}

test spice-batch-6 {an empty batch is refused} -body {
    harc::spice::batch [spiceDeck inverter.cir] {}
} -returnCodes error -match glob -result {*has no runs*}

test spice-batch-7 {a parameter the deck does not define fails its run} -body {
    set results [spiceEnvironment {PDK ihp-sg13g2} {
        harc::spice::batch [spiceDeck inverter.cir] {{vdd 1.2} {nokit 1.0}} \
            -dir [file join $spiceWork batchparam] -require tphl
    }]
    lmap result $results {lindex $result 0}
} -result {ok failed}

# subcircuits

test spice-subckt-1 {two subcircuits keyed in lower case, a continuation joined to its card} -body {
    set circuits [harc::spice::subcircuits [spiceDeck two_cells.spice]]
    set nand [dict get $circuits nand2]
    list [dict keys $circuits] [dict get $circuits inv_x1 name] [dict get $circuits inv_x1 ports] \
        [dict get $circuits inv_x1 line] [llength [dict get $circuits inv_x1 cards]] \
        [dict get $nand name] [dict get $nand line] [llength [dict get $nand cards]] [lrange [dict get $nand cards] 0 1]
} -result {{inv_x1 nand2} INV_X1 {A Y VDD VSS} 5 2 nand2 10 5 {{12 {Xp0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u}} {14 {Xp1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u}}}}

test spice-subckt-2 {one subcircuit is found without case, and a missing one fails} -body {
    set path [spiceDeck two_cells.spice]
    list [dict get [harc::spice::subcircuit $path NAND2] ports] \
        [catch {harc::spice::subcircuit $path nor2} message] [string map [list $path PATH] $message]
} -result {{A B Y VDD VSS} 1 {spice: PATH has no .subckt nor2}}

test spice-subckt-3 {text is read as a file is, under the name given} -body {
    set circuits [harc::spice::subcircuits -text ".subckt half a y\nR1 a y 1k\n.ends\n"]
    list [dict get $circuits half cards] [catch {harc::spice::subcircuits -text "R1 a y 1k" "the deck"} message] $message
} -result {{{2 {R1 a y 1k}}} 1 {spice: the deck line 1: a card outside every subcircuit: R1 a y 1k}}

test spice-subckt-4 {a device outside every subcircuit fails, a control card there does not} -body {
    harc::spice::subcircuits [spiceDeck outside.spice]
} -returnCodes error -result "spice: [spiceDeck outside.spice] line 6: a card outside every subcircuit:\
    X9 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"

test spice-subckt-5 {a .subckt without a name fails} -body {
    harc::spice::subcircuits [spiceDeck no_name.spice]
} -returnCodes error -result "spice: [spiceDeck no_name.spice] line 2: .subckt without a name"

test spice-subckt-6 {a .subckt inside another fails} -body {
    harc::spice::subcircuits [spiceDeck nested.spice]
} -returnCodes error -result "spice: [spiceDeck nested.spice] line 4: .subckt INV_X1 before the .ends of nand2"

test spice-subckt-7 {an .ends without a .subckt fails} -body {
    harc::spice::subcircuits [spiceDeck stray_ends.spice]
} -returnCodes error -result "spice: [spiceDeck stray_ends.spice] line 5: .ends without .subckt"

test spice-subckt-8 {a subcircuit defined twice, in either case, fails} -body {
    harc::spice::subcircuits [spiceDeck twice.spice]
} -returnCodes error -result "spice: [spiceDeck twice.spice] line 5: subcircuit INV_X1 is defined twice, first on line 2"

test spice-subckt-9 {a file that ends inside a subcircuit fails} -body {
    harc::spice::subcircuits [spiceDeck unclosed.spice]
} -returnCodes error -result "spice: [spiceDeck unclosed.spice] line 2: subcircuit INV_X1 has no .ends"

test spice-subckt-10 {a continuation with nothing before it fails} -body {
    harc::spice::subcircuits [spiceDeck continuation_first.spice]
} -returnCodes error -result "spice: [spiceDeck continuation_first.spice] line 3: a continuation with nothing before it"

test spice-subckt-11 {a missing file fails} -body {
    harc::spice::subcircuits [spiceDeck no_such.spice]
} -returnCodes error -result "spice: [spiceDeck no_such.spice] cannot be read"

# options

test spice-options-1 {a default is kept and a value set} -body {
    harc::spice::readOptions "glitch study" {-grid 1} {-dir "" -limits "" -grid 0 -cell ""}
} -result {-dir {} -limits {} -grid 1 -cell {}}

test spice-options-2 {a limit that is no positive count fails} -body {
    list [harc::spice::readOptions "spice ask" {-limit 5} {-limit "" -require {}}] \
        [catch {harc::spice::readOptions "spice ask" {-limit 0} {-limit "" -require {}}} message] $message
} -result {{-limit 5 -require {}} 1 {spice: -limit must be a positive count of points, got '0'}}

test spice-options-3 {an unknown option names the command and the options it takes} -body {
    harc::spice::readOptions "glitch study" {-depth 1} {-dir "" -grid 0}
} -returnCodes error -result {glitch study has no option '-depth', expected -dir, -grid}

test spice-options-4 {an odd count fails} -body {
    harc::spice::readOptions "glitch study" {-grid 1 -dir} {-dir "" -grid 0}
} -returnCodes error -result {glitch study expects option value pairs, got '-grid 1 -dir'}

puts "spice run times in ms: $spiceTimings"
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $spiceWork
}
cleanupTests
