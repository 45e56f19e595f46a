package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc lef.tcl]
set cases [file join $root tests cases lef]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test lef-1 {poly is dropped from pins and obstructions} -body {
    set text [::harc::lef::metal_only [slurp [file join $cases poly_pin.lef]]]
    list [regexp {GatPoly} $text] [regexp -all {LAYER Metal1} $text] \
        [regexp {RECT 0.395 1.360 0.900 1.520} $text] [regexp {RECT 0.1 2.0 0.5 2.2} $text]
} -result {0 2 1 1}

test lef-2 {finish names its generator} -setup {
    set copy [makeFile [slurp [file join $cases poly_pin.lef]] poly_copy.lef]
} -body {
    ::harc::lef::finish $copy "a test"
    string range [slurp $copy] 0 19
} -cleanup {
    removeFile poly_copy.lef
} -result {# written by a test
}

test lef-3 {a LEF that was never written fails} -body {
    ::harc::lef::finish [file join $cases missing.lef] "a test"
} -returnCodes error -match glob -result {*was not written}

test lef-4 {a LEF without a macro fails} -setup {
    set copy [makeFile [slurp [file join $cases no_macro.lef]] no_macro_copy.lef]
} -body {
    ::harc::lef::finish $copy "a test"
} -cleanup {
    removeFile no_macro_copy.lef
} -returnCodes error -match glob -result {*holds no macro}

cleanupTests
