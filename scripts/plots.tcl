source [file join [file dirname [info script]] prbs7.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER (as left by signoff sim ac burst)"
    exit 2
}
lassign $argv runs
set ac [file join $runs spec ac tt ac.dat]
set burst [file join $runs spec burst tt burst.dat]
foreach path [list $ac $burst] {
    if {![file readable $path]} {
        puts stderr "plots: cannot read $path"
        exit 1
    }
}
set params [prbs7::read_params bench/burst_data.inc]
set start [dict get $params data_start]
set period [dict get $params bit_time]

# EYE AFTER THE LAST 127 BITS' START
set handle [open $burst]
set lines [split [string trim [read $handle]] \n]
close $handle
set stop [lindex [lindex $lines end] 0]
set eye_from [expr {$stop - 127 * $period}]

set script [string map [list @AC@ $ac @BURST@ $burst @FROM@ $eye_from @UI@ $period @START@ $start] {
set terminal pngcairo size 720,420 font ",10"
set grid

set output "doc/ac_tt.png"
set logscale x
set xlabel "frequency (Hz)"
set ylabel "transimpedance (dB Ohm)"
set title "Photodiode to buffer output, tt, schematic"
plot [1e4:2e10] "@AC@" using 1:2 with lines lw 2 notitle

unset logscale x
set output "doc/eye_tt.png"
set xlabel "time in two bits (ps)"
set ylabel "outp - outn (mV)"
set title "Eye over the last 127 bits, tt, schematic"
plot "@BURST@" using ($1 >= @FROM@ ? 1e12 * ($1 - @FROM@ - 2 * @UI@ * floor(($1 - @FROM@) / (2 * @UI@))) : 1/0):(1e3 * $2) with dots lc rgb "#1f4e9e" notitle

set output "doc/wake_tt.png"
set xlabel "time from enable (ns)"
set ylabel "outp - outn (mV)"
set title "Wake-up with PRBS7, tt, schematic"
plot "@BURST@" using (1e9 * ($1 - @START@)):(1e3 * $2) with lines lw 0.5 notitle
}]
set pipe [open "| gnuplot 2>@stderr" w]
puts $pipe $script
close $pipe
