package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests] -singleproc 1
file mkdir [configure -tmpdir]

# runAllTests clears the counts when it ends, so keep the last ones it reports.
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    set ::passed $::tcltest::numTests(Passed)
    set ::failed $::tcltest::numTests(Failed)
}

set failing [runAllTests]
if {$failing && $failed == 0} {
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failing || $passed == 0}]
