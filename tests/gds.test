package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root scripts finish_gds.py]
set rules [file join $root rules sg13g2_template.tcl]

proc run_python {args} {
    global python
    exec $python {*}$args 2>@1
}

# two-cell layout written by KLayout for the failing case
proc write_layout {path cells} {
    global python
    set code "import klayout.db as db\nl = db.Layout()\n"
    foreach name $cells {
        append code "c = l.create_cell('$name')\nc.shapes(l.layer(8, 0)).insert(db.Box(0, 0, 960, 3780))\n"
    }
    append code "l.write('$path')\n"
    exec $python -c $code
}

test gds-1 {band added across the cell with its overhang} -setup {
    set path [file join [temporaryDirectory] one.gds]
    write_layout $path {T_X1}
} -body {
    run_python $script $path $rules
    exec $python -c "import klayout.db as db\nl = db.Layout()\nl.read('$path')\nprint(db.Region(l.top_cell().shapes(l.layer(14, 0))).bbox())"
} -cleanup {
    file delete $path
} -result {(-70,1760;1030,3600)}

test gds-2 {rules without the pSD band fail} -setup {
    set path [file join [temporaryDirectory] two.gds]
    write_layout $path {T_X1}
} -body {
    run_python $script $path [file join $root tests cases gds no_psd_rules.tcl]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*lacks psd_y or psd_overhang*}

test gds-3 {a layout with two top cells fails} -setup {
    set path [file join [temporaryDirectory] three.gds]
    write_layout $path {T_X1 U_X1}
} -body {
    run_python $script $path $rules
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*has 2 top cells, not one*}

test gds-4 {a missing layout fails} -body {
    run_python $script [file join [temporaryDirectory] none.gds] $rules
} -returnCodes error -match glob -result {finish_gds: cannot read *none.gds*}

cleanupTests
