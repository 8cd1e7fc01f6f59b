source [file join [file dirname [info script]] prbs7.tcl]

namespace eval eye {
    variable phase_steps 64     ;# sampling phases a bit
    variable window_half 63     ;# 127-bit offset window, centred
    variable offset_limit 5e-3
    variable tau_high 10e-3     ;# settling fit starts 10 mV off the last offset
}

# WAVEFORM INPUT
proc eye::read_wave {path} {
    set text [prbs7::read_text $path waveform]
    set times {}
    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 0
    foreach line [split $text \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 0]] || ![regexp $number [lindex $fields 1]]} {
            error "eye: line $row of $path is not 'time value': $line"
        }
        lassign $fields time value
        if {[llength $times] && $time <= [lindex $times end]} {
            if {$time == [lindex $times end]} {
                continue
            }
            error "eye: time runs backwards at line $row of $path"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "eye: $path holds no waveform"
    }
    return [list $times $values]
}

# Linear interpolation onto a uniform grid starting at t0 with step dt
proc eye::resample {times values t0 dt count} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set step 0} {$step < $count} {incr step} {
        set time [expr {$t0 + $step * $dt}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set ta [lindex $times $index]
        set tb [lindex $times [expr {$index + 1}]]
        set va [lindex $values $index]
        set vb [lindex $values [expr {$index + 1}]]
        set fraction [expr {($time - $ta) / ($tb - $ta)}]
        if {$fraction < 0} {set fraction 0.0}
        if {$fraction > 1} {set fraction 1.0}
        lappend result [expr {$va + $fraction * ($vb - $va)}]
    }
    return $result
}

# Sample of bit k at phase p: grid index k * steps + p
proc eye::samples {grid bit_count phase} {
    variable phase_steps
    set result {}
    for {set bit 0} {$bit < $bit_count} {incr bit} {
        lappend result [lindex $grid [expr {$bit * $phase_steps + $phase}]]
    }
    return $result
}

# Vertical opening over bits first..last: lowest one less highest zero
proc eye::opening {levels bits first last} {
    set low_one Inf
    set high_zero -Inf
    for {set bit $first} {$bit <= $last} {incr bit} {
        set value [lindex $levels $bit]
        if {[lindex $bits $bit]} {
            if {$value < $low_one} {set low_one $value}
        } elseif {$value > $high_zero} {
            set high_zero $value
        }
    }
    return [expr {$low_one - $high_zero}]
}

# Every decision right at the zero threshold over bits first..last
proc eye::clear {levels bits first last} {
    for {set bit $first} {$bit <= $last} {incr bit} {
        set value [lindex $levels $bit]
        if {[lindex $bits $bit] ? $value <= 0 : $value >= 0} {
            return 0
        }
    }
    return 1
}

# Offset of each bit: mean of the ones' and the zeros' levels over the centred window
proc eye::offsets {levels bits} {
    variable window_half
    set count [llength $levels]
    set result [lrepeat $count {}]
    if {$count < 2 * $window_half + 1} {
        return $result
    }
    set sum(1) 0.0
    set sum(0) 0.0
    set number(1) 0
    set number(0) 0
    for {set bit 0} {$bit < 2 * $window_half + 1} {incr bit} {
        set kind [lindex $bits $bit]
        set sum($kind) [expr {$sum($kind) + [lindex $levels $bit]}]
        incr number($kind)
    }
    for {set centre $window_half} {$centre < $count - $window_half} {incr centre} {
        if {$centre > $window_half} {
            set leaving [expr {$centre - $window_half - 1}]
            set entering [expr {$centre + $window_half}]
            set kind [lindex $bits $leaving]
            set sum($kind) [expr {$sum($kind) - [lindex $levels $leaving]}]
            incr number($kind) -1
            set kind [lindex $bits $entering]
            set sum($kind) [expr {$sum($kind) + [lindex $levels $entering]}]
            incr number($kind)
        }
        lset result $centre [expr {($sum(1) / $number(1) + $sum(0) / $number(0)) / 2.0}]
    }
    return $result
}

proc eye::measure {include wave {polarity 1}} {
    variable phase_steps
    variable window_half
    variable offset_limit
    variable tau_high

    if {$polarity != 1 && $polarity != -1} {
        error "eye: polarity must be 1 or -1"
    }
    set params [prbs7::read_params $include]
    dict with params {}
    set bits [prbs7::bits [expr {int($data_seed)}] [expr {int($data_bits)}]]
    lassign [eye::read_wave $wave] times values

    # uniform grid, allowing up to three bits of latency
    set dt [expr {$bit_time / $phase_steps}]
    set latency_bits 3
    set bit_count [expr {int(floor(([lindex $times end] - $data_start) / $bit_time)) - $latency_bits}]
    if {$bit_count > [llength $bits]} {
        set bit_count [llength $bits]
    }
    if {$bit_count < 2 * $window_half + 1 || [lindex $times 0] > $data_start} {
        error "eye: the waveform covers $bit_count bits from the data start, fewer than one 127-bit window"
    }
    set grid_count [expr {($bit_count + $latency_bits) * $phase_steps}]
    set grid [eye::resample $times $values $data_start $dt $grid_count]
    if {$polarity < 0} {
        set grid [lmap value $grid {expr {-$value}}]
    }

    # sampling phase: centre of the widest error-free run over the last 127 bits, else the widest opening
    set tail_first [expr {$bit_count - 2 * $window_half - 1}]
    set tail_last [expr {$bit_count - 1}]
    set openings {}
    set clears {}
    for {set phase 0} {$phase < $latency_bits * $phase_steps} {incr phase} {
        set sampled [eye::samples $grid $bit_count $phase]
        lappend openings [eye::opening $sampled $bits $tail_first $tail_last]
        lappend clears [eye::clear $sampled $bits $tail_first $tail_last]
    }
    set best_phase {}
    set run_start -1
    set run_length 0
    set longest 0
    for {set phase 0} {$phase <= [llength $openings]} {incr phase} {
        if {$phase < [llength $clears] && [lindex $clears $phase]} {
            if {$run_start < 0} {set run_start $phase}
            continue
        }
        if {$run_start >= 0 && $phase - $run_start > $longest} {
            set longest [expr {$phase - $run_start}]
            set best_phase [expr {$run_start + ($longest - 1) / 2}]
        }
        set run_start -1
    }
    if {$best_phase eq ""} {
        set best_phase [lsearch -exact $openings [tcl::mathfunc::max {*}$openings]]
    }
    set levels [eye::samples $grid $bit_count $best_phase]

    # settled offset and wake-up
    set offsets [eye::offsets $levels $bits]
    set last_defined [expr {$bit_count - $window_half - 1}]
    set settled {}
    for {set bit $last_defined} {$bit >= $window_half} {incr bit -1} {
        if {abs([lindex $offsets $bit]) > $offset_limit} {
            break
        }
        set settled $bit
    }
    set last_error -1
    for {set bit 0} {$bit < $bit_count} {incr bit} {
        set decision [expr {[lindex $levels $bit] > 0 ? 1 : 0}]
        if {$decision != [lindex $bits $bit]} {
            set last_error $bit
        }
    }
    set result [dict create]
    set sample_time [expr {$data_start + $best_phase * $dt}]
    if {$settled ne ""} {
        set errors 0
        for {set bit $settled} {$bit < $bit_count} {incr bit} {
            set decision [expr {[lindex $levels $bit] > 0 ? 1 : 0}]
            if {$decision != [lindex $bits $bit]} {incr errors}
        }
        set awake [expr {max($settled, $last_error + 1)}]
        set first $awake
    } else {
        set errors 0
        for {set bit $tail_first} {$bit <= $tail_last} {incr bit} {
            set decision [expr {[lindex $levels $bit] > 0 ? 1 : 0}]
            if {$decision != [lindex $bits $bit]} {incr errors}
        }
        set awake {}
        set first $tail_first
    }
    if {$awake ne "" && $awake > $last_defined} {
        set awake {}
        set first $tail_first
    }
    dict set result bit_errors $errors
    dict set result phase_ui [expr {double($best_phase) / $phase_steps}]
    if {$awake ne ""} {
        dict set result wake_ns [expr {($sample_time + $awake * $bit_time - $data_start) * 1e9}]
    } else {
        dict set result wake_ns NaN
    }

    # eye over the bits after wake-up (or the last 127 when it never woke)
    dict set result eye_height_mv [expr {[eye::opening $levels $bits $first $tail_last] * 1e3}]
    set open {}
    for {set shift [expr {-$phase_steps / 2}]} {$shift <= $phase_steps / 2} {incr shift} {
        set phase [expr {$best_phase + $shift}]
        if {$phase < 0 || $phase >= $latency_bits * $phase_steps} {
            lappend open 0
            continue
        }
        set shifted [eye::samples $grid $bit_count $phase]
        lappend open [eye::clear $shifted $bits $first $tail_last]
    }
    set centre [expr {$phase_steps / 2}]
    set width 0
    if {[lindex $open $centre]} {
        set low $centre
        while {$low > 0 && [lindex $open [expr {$low - 1}]]} {incr low -1}
        set high $centre
        while {$high < [llength $open] - 1 && [lindex $open [expr {$high + 1}]]} {incr high}
        set width [expr {$high - $low + 1}]
    }
    dict set result eye_width_ui [expr {double($width) / $phase_steps}]

    # settling time constant with data present. From the last bit whose offset is more than 10 mV
    # from the run's last offset, three equally spaced offsets fit one exponential and a constant,
    # so a run that ends before the offset has settled still reads the right time constant.
    set last_offset [lindex $offsets $last_defined]
    set start_bit {}
    for {set bit $window_half} {$bit <= $last_defined} {incr bit} {
        if {abs([lindex $offsets $bit] - $last_offset) > $tau_high} {
            set start_bit $bit
        }
    }
    if {$start_bit ne "" && $last_defined - $start_bit >= 4} {
        set half [expr {($last_defined - $start_bit) / 2}]
        set first_offset [lindex $offsets $start_bit]
        set middle_offset [lindex $offsets [expr {$start_bit + $half}]]
        set end_offset [lindex $offsets [expr {$start_bit + 2 * $half}]]
        if {$first_offset != $middle_offset} {
            set ratio [expr {($middle_offset - $end_offset) / ($first_offset - $middle_offset)}]
            if {$ratio > 0 && $ratio < 1} {
                dict set result settle_tau_ns [expr {-$half * $bit_time / log($ratio) * 1e9}]
            }
        }
    }
    dict set result final_offset_mv [expr {[lindex $offsets $last_defined] * 1e3}]
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "eye.tcl"} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/eye.tcl DATA_INCLUDE WAVEFORM \[polarity\]"
        exit 2
    }
    if {[catch {eye::measure {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    foreach name {wake_ns eye_height_mv eye_width_ui bit_errors settle_tau_ns final_offset_mv phase_ui} {
        if {[dict exists $result $name]} {
            set value [dict get $result $name]
            if {$value eq "NaN"} {
                puts "$name = nan"
            } elseif {[string is integer -strict $value]} {
                puts "$name = $value"
            } else {
                puts [format "%s = %.4g" $name $value]
            }
        } elseif {$name eq "settle_tau_ns"} {
            puts "note: no settling time constant, the offset was never 10 mV off its last value, or did not decay as one exponential"
        }
    }
}
