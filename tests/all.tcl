package require tcltest 2.5

# Keep the grand totals, which the final cleanup clears after printing
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 1 {*}$argv
set failures [tcltest::runAllTests]

array set total $::totals
puts "$total(Passed) passed, $total(Failed) failed"
exit [expr {$failures || $total(Failed) > 0}]
