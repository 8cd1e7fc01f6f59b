source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts eye.tcl]

set pattern [file join [file dirname [info script]] cases pattern.inc]
set scratch [harness::scratch eye]

# SYNTHETIC RECEIVER OUTPUT
# Levels are amplitude, less after_zero for a one that follows a zero and less after_one for a zero
# that follows a one. Rising crossings move by rise_shift, falling ones by fall_shift. offset is a
# lambda of the time from the data start.
proc synthetic {name args} {
    global pattern scratch
    set options [dict merge {latency 0.3e-9 amplitude 0.25 after_zero 0 after_one 0 edge 0.1e-9
        rise_shift 0 fall_shift 0 offset {{t} {expr {0.0}}} step 10e-12 bits 400 invert 0} $args]
    dict with options {}
    set params [prbs7::read_params $pattern]
    set start [dict get $params data_start]
    set period [dict get $params bit_time]
    set pattern_bits [prbs7::bits [expr {int([dict get $params data_seed])}] $bits]
    set levels {}
    set previous 0
    foreach bit $pattern_bits {
        if {$bit} {
            lappend levels [expr {$previous ? $amplitude : $amplitude - $after_zero}]
        } else {
            lappend levels [expr {$previous ? -$amplitude + $after_one : -$amplitude}]
        }
        set previous $bit
    }
    set path [file join $scratch $name.dat]
    set handle [open $path w]
    set end [expr {$start + ($bits + 1) * $period}]
    for {set time 0.0} {$time < $end} {set time [expr {$time + $step}]} {
        set position [expr {$time - $start - $latency}]
        set index [expr {int(floor($position / $period))}]
        if {$index < 0} {set index 0}
        if {$index >= $bits} {set index [expr {$bits - 1}]}

        # bit whose crossings enclose the position, then a linear edge through zero
        set bit $index
        foreach boundary [list $index [expr {$index + 1}]] {
            set crossing [crossing $levels $boundary $period $rise_shift $fall_shift]
            if {$crossing eq ""} continue
            if {$boundary == $index && $position < $crossing} {set bit [expr {$index - 1}]}
            if {$boundary > $index && $position >= $crossing} {set bit $boundary}
        }
        set value [lindex $levels $bit]
        foreach boundary [list $index [expr {$index + 1}]] {
            set crossing [crossing $levels $boundary $period $rise_shift $fall_shift]
            if {$crossing eq ""} continue
            set distance [expr {$position - $crossing}]
            if {abs($distance) < $edge / 2} {
                set before [lindex $levels [expr {$boundary - 1}]]
                set after [lindex $levels $boundary]
                set value [expr {$distance >= 0 ? $after * 2 * $distance / $edge : -$before * 2 * $distance / $edge}]
            }
        }
        set value [expr {$value + [apply $offset [expr {$time - $start}]]}]
        if {$invert} {set value [expr {-$value}]}
        puts $handle [format "%.6e %.6e" $time $value]
    }
    close $handle
    return $path
}

# Crossing time of the edge that starts a bit, or nothing where the level keeps its sign
proc crossing {levels boundary period rise_shift fall_shift} {
    if {$boundary < 1 || $boundary >= [llength $levels]} {return ""}
    set before [lindex $levels [expr {$boundary - 1}]]
    set after [lindex $levels $boundary]
    if {($before > 0) == ($after > 0)} {return ""}
    return [expr {$boundary * $period + ($after > 0 ? $rise_shift : $fall_shift)}]
}

# CLEAN EYE
set result [eye::measure $pattern [synthetic clean]]
harness::near "clean eye height" [dict get $result eye_height_mv] 500 1
harness::equal "clean eye errors" [dict get $result bit_errors] 0
harness::near "clean eye width" [dict get $result eye_width_ui] 0.97 0.04

# KNOWN HEIGHT, WORST ON EITHER SIDE
set result [eye::measure $pattern [synthetic ones_low after_zero 0.10 after_one 0.03]]
harness::near "height, ones after zeros worst" [dict get $result eye_height_mv] 370 1
set result [eye::measure $pattern [synthetic zeros_high after_zero 0.03 after_one 0.10]]
harness::near "height, zeros after ones worst" [dict get $result eye_height_mv] 370 1

# KNOWN WIDTH, WORST ON EITHER EDGE
set result [eye::measure $pattern [synthetic late_rise rise_shift 0.2e-9]]
harness::near "width, late rising crossings" [dict get $result eye_width_ui] 0.75 0.035
set result [eye::measure $pattern [synthetic late_fall fall_shift 0.2e-9 rise_shift 0.05e-9]]
harness::near "width, late falling crossings" [dict get $result eye_width_ui] 0.8125 0.035

# LATENCY OVER ONE BIT
set result [eye::measure $pattern [synthetic slow latency 1.1e-9]]
harness::near "eye height with 1.1 ns latency" [dict get $result eye_height_mv] 500 1
harness::equal "errors with 1.1 ns latency" [dict get $result bit_errors] 0

# POLARITY
set inverted [synthetic inverted invert 1]
set result [eye::measure $pattern $inverted]
harness::check "swapped polarity gives errors" {[dict get $result bit_errors] > 50}
harness::check "swapped polarity closes the eye" {[dict get $result eye_height_mv] < 0}
harness::check "swapped polarity never wakes" {[dict get $result wake_ns] eq "NaN"}
set result [eye::measure $pattern $inverted -1]
harness::near "inverted output read as inverted" [dict get $result eye_height_mv] 500 1

# EXPONENTIAL OFFSET
# The centred 127-bit mean of O exp(-t/tau) is O exp(-t/tau) sinh(a)/a with a = 63 T/tau, so the
# offset falls to 5 mV at tau ln(O sinh(a) / (a 5 mV)). A window that looks ahead reads ~46 ns early.
set tau 88e-9
set start_offset 0.3
set period 0.8e-9
set a [expr {63 * $period / $tau}]
set expected [expr {$tau * log($start_offset * sinh($a) / ($a * 5e-3)) * 1e9}]
set decay [list {t} "expr {$start_offset * exp(-\$t / $tau)}"]
set result [eye::measure $pattern [synthetic decay offset $decay bits 700 step 20e-12]]
harness::check "wake within one bit of the centred crossing ($expected ns)" \
    {[dict get $result wake_ns] >= $expected - 0.1 && [dict get $result wake_ns] <= $expected + 0.9}
harness::equal "no errors after wake-up" [dict get $result bit_errors] 0
set result [eye::measure $pattern [synthetic negative_decay offset [list {t} "expr {-$start_offset * exp(-\$t / $tau)}"] bits 700 step 20e-12]]
harness::check "negative offset wakes at the same bit" \
    {[dict get $result wake_ns] >= $expected - 0.1 && [dict get $result wake_ns] <= $expected + 0.9}

# SETTLING TIME CONSTANT
# 50 ns, so that the offset has reached its final value well inside the run
set result [eye::measure $pattern [synthetic fast_decay offset [list {t} "expr {0.1 * exp(-\$t / 50e-9)}"] bits 700 step 20e-12]]
harness::near "settling time constant" [dict get $result settle_tau_ns] 50 2.5
set result [eye::measure $pattern [synthetic settled_high offset [list {t} "expr {3e-3 - 0.1 * exp(-\$t / 50e-9)}"] bits 700 step 20e-12]]
harness::near "settling time constant toward a 3 mV offset" [dict get $result settle_tau_ns] 50 2.5
harness::near "final offset of 3 mV" [dict get $result final_offset_mv] 3 0.1
set result [eye::measure $pattern [synthetic slow_decay offset [list {t} "expr {0.1 * exp(-\$t / 200e-9)}"] bits 700 step 20e-12]]
harness::near "slower settling time constant" [dict get $result settle_tau_ns] 200 20

# BAD INPUT
harness::fails "missing waveform" [list exec tclsh scripts/eye.tcl $pattern [file join $scratch none.dat]]
harness::fails "garbled waveform" [list exec tclsh scripts/eye.tcl $pattern tests/cases/garbled_wave.dat]
harness::fails "waveform shorter than a window" [list exec tclsh scripts/eye.tcl $pattern [synthetic short bits 100]]
harness::fails "pattern without its parameters" [list exec tclsh scripts/eye.tcl tests/cases/garbled_wave.dat [synthetic plain]]
harness::fails "wrong polarity word" [list exec tclsh scripts/eye.tcl $pattern [synthetic plain2] 2]

harness::summary
