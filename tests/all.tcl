package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set scratch [file join $here .. build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$numTests(Failed) > 0}]
}
set ::failed 0
runAllTests
exit $::failed
