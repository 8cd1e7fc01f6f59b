source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts prbs7.tcl]

set scratch [harness::scratch prbs7]

# MAXIMAL-LENGTH SEQUENCE
set bits [prbs7::bits 1 254]
harness::equal "period of 127" [lrange $bits 0 126] [lrange $bits 127 253]
harness::equal "64 ones a period" [tcl::mathop::+ {*}[lrange $bits 0 126]] 64
set words {}
for {set index 0} {$index < 127} {incr index} {
    lappend words [join [lrange $bits $index [expr {$index + 6}]] ""]
}
harness::equal "every nonzero 7-bit word once" [llength [lsort -unique $words]] 127
harness::check "no all-zero word" {"0000000" ni $words}
harness::check "another seed shifts the sequence" {[prbs7::bits 2 127] ne [lrange $bits 0 126]}
harness::fails "seed 0 is refused" {prbs7::bits 0 10}

# PHOTODIODE SOURCE
# Sample the PWL at each bit's centre and read the bits back.
set params [dict create data_start 100e-9 bit_time 0.8e-9 data_seed 5 data_bits 300 i_high 10e-6 edge_time 100e-12]
set points {}
foreach line [lrange [prbs7::source_lines $params] 1 end-1] {
    lappend points {*}[lrange $line 1 2]
}
proc level {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    foreach {t v} [lrange $points 2 end] {
        if {$time <= $t} {
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}
set decoded {}
for {set index 0} {$index < 300} {incr index} {
    set centre [expr {100e-9 + ($index + 0.5) * 0.8e-9}]
    lappend decoded [expr {[level $points $centre] > 5e-6}]
}
harness::equal "source carries the pattern, light for a one" $decoded [prbs7::bits 5 300]
harness::near "dark before the data" [level $points 99e-9] 0 1e-12
set first_one [lsearch -exact [prbs7::bits 5 300] 1]
set edge_start [expr {100e-9 + $first_one * 0.8e-9}]
harness::near "rising edge halfway after 50 ps" [level $points [expr {$edge_start + 50e-12}]] 5e-6 1e-9
harness::near "rising edge done after 100 ps" [level $points [expr {$edge_start + 100e-12}]] 10e-6 1e-9

# COMMITTED INCLUDE
set handle [open bench/burst_data.inc]
set lines [split [string trimright [read $handle]] \n]
close $handle
set param_line [lindex $lines 1]
exec tclsh scripts/prbs7.tcl $param_line [file join $scratch burst_data.inc]
set handle [open [file join $scratch burst_data.inc]]
set fresh [split [string trimright [read $handle]] \n]
close $handle
harness::equal "bench/burst_data.inc is what its generator writes" $fresh $lines

harness::summary
