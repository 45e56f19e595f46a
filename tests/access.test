package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::harc::access::test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases access]
    variable phases {0 0.06 0.12 0.18 0.24 0.30 0.36}
    source [file join $root rules sg13g2_template.tcl]
    source [file join $root tcl harc access.tcl]

    proc lef {name} {
        variable cases
        return [::harc::access::read_lef [file join $cases $name.lef]]
    }

    proc sweep {library macro pin orientation} {
        variable phases
        set cell [dict get $library $macro]
        set rects [dict get $cell pins $pin Metal1]
        return [lmap phase $phases {
            ::harc::access::count $rects {*}[dict get $cell size] $phase $orientation
        }]
    }
}

testConstraint kitLef [expr {[info exists ::env(PDK_ROOT)] && [file isfile \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]}]

test access-read-1 {signal pins only, Metal1 rectangles in um} -body {
    dict get [::harc::access::test::lef exact] harc_exact
} -result {size {1.44 3.78} pins {A {Metal1 {{0.135 1.155 0.705 1.785}}} B {Metal1 {{0.135 2.415 1.125 2.625}}}}}

test access-exact-1 {two points at every phase and orientation} -body {
    set library [::harc::access::test::lef exact]
    list [::harc::access::test::sweep $library harc_exact A N] \
            [::harc::access::test::sweep $library harc_exact B FN] \
            [::harc::access::worst $library harc_exact] \
            [::harc::access::check $library harc_exact]
} -result {{2 2 2 2 2 2 2} {2 2 2 2 2 2 2} {A {count 2 orient N xphase 0 yphase 0} B {count 2 orient N xphase 0 yphase 0}} {}}

test access-exact-2 {exactly at the limit fails one higher} -body {
    ::harc::access::check [::harc::access::test::lef exact] harc_exact 3
} -result {{A 2 {orient N xphase 0 yphase 0}} {B 2 {orient N xphase 0 yphase 0}}}

test access-narrow-1 {5 nm less drops to one point and fails} -body {
    set library [::harc::access::test::lef narrow]
    list [::harc::access::test::sweep $library harc_narrow A N] \
            [::harc::access::test::sweep $library harc_narrow B N] \
            [::harc::access::check $library harc_narrow]
} -result {{1 1 1 1 1 1 1} {2 2 2 1 2 2 2} {{A 1 {orient N xphase 0 yphase 0}} {B 1 {orient N xphase 0.18 yphase 0}}}}

test access-narrow-2 {one point is enough when the minimum is one} -body {
    ::harc::access::check [::harc::access::test::lef narrow] harc_narrow 1
} -result {}

test access-bar-1 {one-track bar passes, 5 nm off the track it has none} -body {
    set library [::harc::access::test::lef bar]
    list [::harc::access::worst $library harc_bar] [::harc::access::check $library harc_bar]
} -result {{A {count 3 orient N xphase 0 yphase 0} B {count 0 orient N xphase 0 yphase 0}} {{B 0 {orient N xphase 0 yphase 0}}}}

test access-strip-1 {narrow strip passes at two phases only} -body {
    set library [::harc::access::test::lef strip]
    list [::harc::access::test::sweep $library harc_strip A N] \
            [::harc::access::worst $library harc_strip] \
            [::harc::access::check $library harc_strip]
} -result {{6 6 0 0 0 0 0} {A {count 0 orient N xphase 0.12 yphase 0}} {{A 0 {orient N xphase 0.12 yphase 0}}}}

test access-flip-1 {mirrored strip lands on other phases} -body {
    set rects [dict get [::harc::access::test::lef strip] harc_strip pins A Metal1]
    lmap {phase orientation} {0 N 0 FN 0 1 0.12 N 0.12 FN 0.12 1 0 FS 0.12 S} {
        ::harc::access::count $rects 1.44 3.78 $phase $orientation
    }
} -result {6 0 0 0 6 6 6 6}

test access-flip-2 {mirrored sweep} -body {
    ::harc::access::test::sweep [::harc::access::test::lef strip] harc_strip A FN
} -result {0 0 6 6 0 0 0}

test access-union-1 {L-shaped pin holds the via only in the union} -body {
    set library [::harc::access::test::lef ell]
    set rects [dict get $library harc_ell pins A Metal1]
    list [::harc::access::count $rects 1.44 3.78 0 N] \
            [::harc::access::count [lrange $rects 0 0] 1.44 3.78 0 N] \
            [::harc::access::count [lrange $rects 1 1] 1.44 3.78 0 N] \
            [::harc::access::test::sweep $library harc_ell A N]
} -result {2 0 1 {2 0 0 0 0 0 0}}

test access-union-2 {two abutting halves hold one via} -body {
    ::harc::access::test::sweep [::harc::access::test::lef ell] harc_ell B N
} -result {1 0 0 0 0 0 0}

test access-order-1 {least count first, then higher} -body {
    set library [::harc::access::test::lef order]
    list [::harc::access::test::sweep $library harc_order A N] \
            [dict get [::harc::access::worst $library harc_order] A]
} -result {{1 2 2 2 2 2 2} {count 1 orient N xphase 0 yphase 0}}

test access-order-2 {higher counts first, least last} -body {
    set library [::harc::access::test::lef order]
    list [::harc::access::test::sweep $library harc_order B N] \
            [dict get [::harc::access::worst $library harc_order] B]
} -result {{2 2 2 2 2 2 1} {count 1 orient N xphase 0.36 yphase 0}}

test access-error-1 {missing LEF} -body {
    ::harc::access::test::lef nosuch
} -returnCodes error -match glob -result {LEF file not found: */nosuch.lef}

test access-error-2 {garbled RECT} -body {
    ::harc::access::test::lef garbled
} -returnCodes error -match glob -result {*garbled.lef:16: cannot parse "RECT 0.135 1.155 0.7O5 1.785 ;" in PORT of pin A in macro harc_garbled}

test access-error-3 {macro without SIZE} -body {
    ::harc::access::test::lef nosize
} -returnCodes error -match glob -result {*: macro harc_nosize has no SIZE}

test access-error-4 {signal pin without Metal1} -body {
    ::harc::access::test::lef nometal1
} -returnCodes error -match glob -result {*: pin A of macro harc_nometal1 has no Metal1 PORT shapes}

test access-error-5 {file ends inside a macro} -body {
    ::harc::access::test::lef truncated
} -returnCodes error -match glob -result {*: file ends inside macro harc_truncated}

test access-error-6 {unknown macro} -body {
    ::harc::access::worst [::harc::access::test::lef exact] nocell
} -returnCodes error -result {macro nocell is not in the LEF}

test access-error-7 {bad minimum} -body {
    ::harc::access::check [::harc::access::test::lef exact] harc_exact two
} -returnCodes error -result {minimum access count "two" must be a non-negative integer}

test access-error-8 {bad orientation} -body {
    ::harc::access::count {{0 0 1 1}} 1.44 3.78 0 FX
} -returnCodes error -result {orientation "FX" must be N, FS, FN, S or a boolean}

test access-error-9 {a SIZE line without BY fails} -body {
    ::harc::access::test::lef size_garbled
} -returnCodes error -match glob -result {*size_garbled.lef:8: cannot parse SIZE of macro harc_size_garbled in "SIZE 1.44 XY 3.78 ;"}

test access-error-12 {a SIZE line with a fifth word for its semicolon fails} -body {
    ::harc::access::test::lef size_unclosed
} -returnCodes error -match glob -result {*size_unclosed.lef:8: cannot parse SIZE of macro harc_size_unclosed in "SIZE 1.44 BY 3.78 0.48"}

test access-error-10 {a SIZE of zero width fails} -body {
    ::harc::access::test::lef zero_width
} -returnCodes error -match glob -result {*zero_width.lef:8: SIZE of macro harc_zero_width is not positive}

test access-error-11 {a minimum of zero passes every pin, and one below fails} -body {
    set library [::harc::access::test::lef bar]
    list [::harc::access::check $library harc_bar 0] \
        [catch {::harc::access::check $library harc_bar -1} message] $message
} -result {{} 1 {minimum access count "-1" must be a non-negative integer}}

# covered skips shapes that do not reach into the box only to save time. A
# skipped shape cannot hold any piece of the box, and its edges would only
# cut the pieces finer, so keeping every shape gives the same answer. The
# shapes beyond the box here have edges across its span either way.
test access-union-3 {shapes beyond the box leave the answer alone} -body {
    set halves {{0 0 50 100} {50 0 100 100}}
    set beyond {{20 100 80 300} {-90 30 0 70} {100 -40 160 0} {30 -80 70 -10}}
    list [::harc::access::covered $halves 0 0 100 100] \
        [::harc::access::covered [concat $halves $beyond] 0 0 100 100] \
        [::harc::access::covered [concat [lrange $halves 0 0] $beyond] 0 0 100 100]
} -result {1 1 0}

test access-kit-1 {sg13g2_inv_1 pin A} -constraints kitLef -body {
    set library [::harc::access::read_lef [file join $::env(PDK_ROOT) \
            ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    list [::harc::access::test::sweep $library sg13g2_inv_1 A N] \
            [::harc::access::test::sweep $library sg13g2_inv_1 A FN] \
            [dict get [::harc::access::worst $library sg13g2_inv_1] A] \
            [::harc::access::check $library sg13g2_inv_1]
} -result {{1 1 0 0 0 0 0} {0 0 1 1 0 0 0} {count 0 orient N xphase 0.12 yphase 0} {{Y 0 {orient N xphase 0 yphase 0}} {A 0 {orient N xphase 0.12 yphase 0}}}}

namespace delete ::harc::access::test
cleanupTests
