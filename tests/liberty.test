package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::liberty_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases liberty]
}
foreach part {util describe characterise liberty verilog} {
    source [file join $::liberty_test::root tcl harc $part.tcl]
}

proc ::liberty_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::liberty_test::rise {library} {
    set cell [lindex [::harc::liberty::children $library cell] 0]
    set pin [lindex [::harc::liberty::children $cell pin] 0]
    set timing [lindex [::harc::liberty::children $pin timing] 0]
    return [::harc::liberty::readTable $library [lindex [::harc::liberty::children $timing cell_rise] 0]]
}

# statetable

test liberty-statetable-1 {the C-element's statetable, as C2_X1 describes it} -body {
    set cell [::harc::describe::load [file join $::liberty_test::root cells C2_X1.tcl]]
    ::harc::liberty::statetable {A B} IQ [::harc::characterise::statetable $cell] 2
} -result [join [list \
    "    statetable (\"A B\", \"IQ\") \{" \
    "      table : \"L L : - : L ,\\" \
    "               L H : - : N ,\\" \
    "               H L : - : N ,\\" \
    "               H H : - : H\";" \
    "    \}"] \n]

test liberty-statetable-2 {a row that misses an input fails} -body {
    ::harc::liberty::statetable {A B} IQ {{{L L} L} {H N}} 2
} -returnCodes error -match glob -result {*row 'H N' does not give every input of A B}

test liberty-statetable-3 {a next state other than L, H or N fails} -body {
    ::harc::liberty::statetable {A B} IQ {{{L L} X}} 2
} -returnCodes error -match glob -result {*next state 'X'}

test liberty-statetable-4 {a statetable with no rows fails} -body {
    ::harc::liberty::statetable {A B} IQ {} 2
} -returnCodes error -match glob -result {*has no rows}

test liberty-statetable-5 {a next state that toggles cannot be a row} -body {
    set cell [::harc::describe::parse {
        cell T2_X1 {toggle}
        port A input
        port Q output
        port VDD power
        port VSS ground
        net X
        storage X Q
        nextstate Q {A ^ Q}
        device mn nmos X A VSS 0.5 0.13
        column mn
    } toggle]
    ::harc::characterise::statetable $cell
} -returnCodes error -match glob -result {*toggles its state at 1*}

# table writer

test liberty-table-1 {a two-axis table} -body {
    ::harc::liberty::table cell_rise delay_2x2 {0.0186 0.0966} {0.001 0.0234} {{0.1 0.2} {0.3 0.4}} 0
} -result [join [list \
    "cell_rise (delay_2x2) \{" \
    "  index_1 (\"0.0186, 0.0966\");" \
    "  index_2 (\"0.001, 0.0234\");" \
    "  values ( \\" \
    "    \"0.1, 0.2\", \\" \
    "    \"0.3, 0.4\" \\" \
    "  );" \
    "\}"] \n]

test liberty-table-2 {a one-axis table has one row of values} -body {
    ::harc::liberty::table rise_power passive {0.0186 0.0966} {} {{-0.0018 0.0014}} 0
} -result [join [list \
    "rise_power (passive) \{" \
    "  index_1 (\"0.0186, 0.0966\");" \
    "  values (\"-0.0018, 0.0014\");" \
    "\}"] \n]

test liberty-table-3 {a row one value short fails} -body {
    ::harc::liberty::table cell_rise delay_2x2 {0.0186 0.0966} {0.001 0.0234} {{0.1 0.2} {0.3}} 0
} -returnCodes error -match glob -result {*a row of 1 values where 2 are due}

test liberty-table-4 {a value that is not a number fails} -body {
    ::harc::liberty::table cell_rise delay_2x2 {0.0186 0.0966} {0.001 0.0234} {{0.1 0.2} {0.3 nan}} 0
} -returnCodes error -match glob -result {*'nan' is not a finite number}

# reader and interpolation

test liberty-read-1 {the case library reads, with its template index} -body {
    set library [::harc::liberty::read [::liberty_test::case nominal.lib]]
    lrange [::liberty_test::rise $library] 0 1
} -result {{0.0186 0.174 0.3294} {0.001 0.039 0.0648}}

# The rise table holds 0.1 + 2 s + 3 c + 10 s c, which straight-line
# interpolation along both axes gives exactly: at s = 0.0966 ns and
# c = 0.0234 pF, 0.1 + 0.1932 + 0.0702 + 0.0226044 = 0.3860044 ns.
test liberty-interpolate-1 {the nominal point against the value worked in the comment} -body {
    set library [::harc::liberty::read [::liberty_test::case nominal.lib]]
    format %.7f [::harc::liberty::interpolate [::liberty_test::rise $library] 0.0966 0.0234]
} -result 0.3860044

# at s = 0.25 and c = 0.05, in the far cell: 0.1 + 0.5 + 0.15 + 0.125 = 0.875
test liberty-interpolate-2 {a point in the far cell of the table} -body {
    set library [::harc::liberty::read [::liberty_test::case nominal.lib]]
    format %.5f [::harc::liberty::interpolate [::liberty_test::rise $library] 0.25 0.05]
} -result 0.87500

test liberty-interpolate-3 {the last entry of each index is inside, and just past it is refused} -body {
    set library [::harc::liberty::read [::liberty_test::case nominal.lib]]
    set table [::liberty_test::rise $library]
    list [format %.6f [::harc::liberty::interpolate $table 0.3294 0.0648]] \
        [catch {::harc::liberty::interpolate $table 0.32941 0.0648} message] $message \
        [catch {::harc::liberty::interpolate $table 0.3294 0.06481}]
} -result {1.166650 1 {liberty: slew 0.32941 lies outside the index 0.0186 to 0.3294} 1}

test liberty-interpolate-4 {the Verilog delays are the tables' values at the nominal point} -body {
    set library [::harc::liberty::read [::liberty_test::case nominal.lib]]
    dict map {key value} [::harc::verilog::delays $library C2_X1] {format %.4f $value}
} -result {{A Q rise} 0.3860 {A Q fall} 0.3902}

test liberty-read-2 {a row one value short fails} -body {
    ::liberty_test::rise [::harc::liberty::read [::liberty_test::case short_row.lib]]
} -returnCodes error -match glob -result {*cell_rise has a row of 2 values where 3 are due}

test liberty-read-3 {a garbled value fails} -body {
    set library [::harc::liberty::read [::liberty_test::case garbled_value.lib]]
    ::harc::verilog::delays $library C2_X1
} -returnCodes error -match glob -result {*values of cell_fall hold 'O.53'}

test liberty-read-4 {a truncated file fails} -body {
    ::harc::liberty::read [::liberty_test::case truncated.lib]
} -returnCodes error -match glob -result {*expected '\}'*found the end}

test liberty-read-5 {a missing file fails} -body {
    ::harc::liberty::read [::liberty_test::case no_such.lib]
} -returnCodes error -match glob -result {liberty: cannot read *no_such.lib}

test liberty-read-6 {two library groups fail} -body {
    ::harc::liberty::parse "library (one) \{ time_unit : \"1ns\" ; \}\nlibrary (two) \{ time_unit : \"1ns\" ; \}" two.lib
} -returnCodes error -result {liberty: two.lib does not hold one library group}

test liberty-read-7 {one group that is not a library fails} -body {
    ::harc::liberty::parse "cell (C2_X1) \{ area : 18.144 ; \}" cell.lib
} -returnCodes error -result {liberty: cell.lib does not hold one library group}

# at the first entry of each index the value is the table's own corner:
# 0.1 + 2 x 0.0186 + 3 x 0.001 + 10 x 0.0186 x 0.001 = 0.140386
test liberty-interpolate-5 {the first entry of each index is inside, and just below it is refused} -body {
    set library [::harc::liberty::read [::liberty_test::case nominal.lib]]
    set table [::liberty_test::rise $library]
    list [format %.6f [::harc::liberty::interpolate $table 0.0186 0.001]] \
        [catch {::harc::liberty::interpolate $table 0.01859 0.001} message] $message \
        [catch {::harc::liberty::interpolate $table 0.0186 0.00099}]
} -result {0.140386 1 {liberty: slew 0.01859 lies outside the index 0.0186 to 0.3294} 1}

# two characterisations compared

proc ::liberty_test::compared {changes {share 0.005}} {
    set channel [open [case compare.lib]]
    set text [read $channel]
    close $channel
    set reference [::harc::liberty::parse $text reference.lib]
    set candidate [::harc::liberty::parse [string map $changes $text] candidate.lib]
    return [::harc::liberty::compare $reference $candidate $share 1e-12]
}

proc ::liberty_test::outside {changes} {
    lmap point [dict get [compared $changes] outside] {lrange $point 3 4}
}

test liberty-compare-1 {equal libraries differ nowhere} -body {
    set result [::liberty_test::compared {}]
    list [dict get $result outside] [dict get $result unmatched] [lindex [dict get $result largest time absolute] 0]
} -result {{} {} 0.0}

# at 0.4 ns, 0.5 % is 2 ps, above the 1 ps floor
test liberty-compare-2 {a delay 0.5 % off passes, and just past it fails} -body {
    list [::liberty_test::outside {0.400 0.4019}] [::liberty_test::outside {0.400 0.4021}] \
        [::liberty_test::outside {0.400 0.3979}]
} -result {{} {{0.4 0.4021}} {{0.4 0.3979}}}

# at 0.1 ns, 0.5 % is 0.5 ps, below the 1 ps floor
test liberty-compare-3 {a short delay may differ by 1 ps, and just past it fails} -body {
    list [::liberty_test::outside {0.100 0.1009}] [::liberty_test::outside {0.100 0.1011}]
} -result {{} {{0.1 0.1011}}}

test liberty-compare-4 {an energy has no floor: 0.4 % passes, 0.6 % fails} -body {
    list [::liberty_test::outside {0.010 0.01004}] [::liberty_test::outside {0.010 0.01006}] \
        [::liberty_test::outside {"0.002, -0.001" "0.002, -0.001006"}]
} -result {{} {{0.01 0.01006}} {{-0.001 -0.001006}}}

test liberty-compare-5 {the largest difference wins, in either order} -body {
    lmap changes {{0.200 0.2005 0.300 0.3009} {0.200 0.2009 0.300 0.3005}} {
        lassign [dict get [::liberty_test::compared $changes] largest time absolute] amount point
        list [format %.4f $amount] [lrange $point 1 2]
    }
} -result {{0.0009 {0.0966 0.001}} {0.0009 {0.0186 0.0234}}}

test liberty-compare-6 {the largest share wins, in either order} -body {
    lmap changes {{0.020 0.0201 0.030 0.0303} {0.020 0.0202 0.030 0.03015}} {
        lassign [dict get [::liberty_test::compared $changes 0.1] largest energy relative] amount point
        list [format %.3f $amount] [lrange $point 1 2]
    }
} -result {{0.010 {0.0966 0.001}} {0.010 {0.0186 0.0234}}}

test liberty-compare-7 {a table or a point that only one library holds is named} -body {
    set result [::liberty_test::compared {cell_rise cell_fall {"0.001, 0.0234"} {"0.001, 0.0122"}}]
    lmap item [dict get $result unmatched] {lindex $item end}
} -result {{only in the reference} {slew 0.0186 load 0.0234 only in the reference} {slew 0.0966 load 0.0234 only in the reference} {slew 0.0186 load 0.0122 only in the candidate} {slew 0.0966 load 0.0122 only in the candidate} {only in the candidate}}

test liberty-compare-8 {a garbled value fails} -body {
    ::liberty_test::compared {0.300 0.3o0}
} -returnCodes error -result {liberty: values of cell_rise hold '0.3o0'}

test liberty-compare-9 {libraries with no table in common fail} -body {
    ::liberty_test::compared {T_X1 U_X1}
} -returnCodes error -result {liberty: the two libraries have no table in common}

# the Verilog model's state

test liberty-udp-1 {the UDP rows hold exactly where the inputs differ} -body {
    set cell [::harc::describe::load [file join $::liberty_test::root cells C2_X1.tcl]]
    ::harc::verilog::udpRows $cell
} -result {{{0 0} ? 0} {{0 1} 0 0} {{0 1} 1 1} {{0 x} 0 0} {{1 0} 0 0} {{1 0} 1 1} {{1 1} ? 1} {{1 x} 1 1} {{x 0} 0 0} {{x 1} 1 1}}

test liberty-area-1 {area from the LEF SIZE} -body {
    ::harc::liberty::area [file join $::liberty_test::root views lef C2_X1.lef] C2_X1
} -result 18.144

cleanupTests
