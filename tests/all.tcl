package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests] -singleproc 1
file mkdir [configure -tmpdir]

# runAllTests clears the counts when it ends, so keep the last ones it reports.
set counts {0 0}
proc ::tcltest::cleanupTestsHook {} {
    set ::counts [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed)]
}

# A test that fails for a reason written in its description carries the constraint
# listedMiss. It is skipped here and run apart below, where its failure is printed
# but does not fail the suite.
set failing [runAllTests]
lassign $counts passed failed
if {$failing && $failed == 0} {
    set failed 1
}

configure -constraints listedMiss -limitconstraints 1
runAllTests
lassign $counts missed_passed missed_failed
puts "listed misses: $missed_failed failed, $missed_passed passed"

puts "$passed passed, $failed failed"
exit [expr {$failing || $passed == 0}]
