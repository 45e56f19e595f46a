package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -tmpdir [file join [pwd] build tests]
file mkdir [file join [pwd] build tests]
foreach {option value} $argv {
    configure $option $value
}

# count every file's results into one closing line
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals(passed) $numTests(Passed)
    set ::totals(failed) $numTests(Failed)
}
array set totals {passed 0 failed 0}

# a file that stops before its end counts no test, so it fails the run
set broken [runAllTests]
if {$broken && $totals(failed) == 0} {
    puts "a test file stopped before its end; see above"
}
puts "$totals(passed) passed, $totals(failed) failed"
exit [expr {$totals(failed) > 0 || $broken}]
