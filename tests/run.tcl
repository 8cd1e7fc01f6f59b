set passed 0
set failed 0
set broken {}
foreach test [lsort [glob -directory tests test_*.tcl]] {
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {[regexp -line {^\S+: (\d+) passed, (\d+) failed$} $output -> test_passed test_failed]} {
        incr passed $test_passed
        incr failed $test_failed
    } else {
        lappend broken $test
    }
    if {$status && ![info exists test_failed]} {
        lappend broken $test
    }
    unset -nocomplain test_failed
}
foreach test [lsort -unique $broken] {
    puts "BROKEN  $test ended without its closing line"
    incr failed
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
