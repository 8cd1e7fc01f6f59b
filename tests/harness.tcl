namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

proc harness::scratch {name} {
    set folder [file join build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc harness::record {name ok detail} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "ok      $name"
    } else {
        incr failed
        puts "FAILED  $name: $detail"
    }
}

proc harness::check {name condition} {
    set ok [uplevel 1 [list expr $condition]]
    harness::record $name $ok "condition $condition is false"
}

proc harness::equal {name value expected} {
    harness::record $name [expr {$value eq $expected}] "got $value, expected $expected"
}

proc harness::near {name value expected tolerance} {
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
    harness::record $name $ok "got $value, expected $expected +- $tolerance"
}

# A command that must exit non-zero
proc harness::fails {name command} {
    set ok [catch {uplevel 1 $command} message]
    harness::record $name $ok "it succeeded: $message"
}

proc harness::summary {} {
    variable passed
    variable failed
    puts "[file rootname [file tail [info script]]]: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
