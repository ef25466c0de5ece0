package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    apart-tcltest-[pid]]
file delete -force $scratch
file mkdir $scratch

tcltest::configure -testdir $here -tmpdir $scratch -file *.test -singleproc 0
tcltest::configure {*}$argv

# runAllTests adds up the children's counts and then clears them while it
# prints the summary, so the hook keeps the count of failed tests.
set failed_tests 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_tests $numTests(Failed)
}

# runAllTests returns 1 when a test failed or a test file exited with an
# error, but only prints either.
set failed_files [tcltest::runAllTests]
file delete -force $scratch
exit [expr {($failed_files eq "" || !$failed_files) && !$failed_tests ? 0 : 1}]
