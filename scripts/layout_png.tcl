# Draws a layout as a PNG: Magic flattens the cell and writes CIF, gnuplot draws its boxes.
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/layout_png.tcl LAYOUT.gds CELL OUTPUT.png"
    exit 2
}
lassign $argv gds cell output
if {![file readable $gds]} {
    puts stderr "layout_png: cannot read $gds"
    exit 1
}

# LAYERS DRAWN, BOTTOM FIRST
set colours {
    NWELL    #c8e6c9
    DIFF     #66bb6a
    POLYRES  #ffcc80
    POLY     #e53935
    MET1     #1e88e5
    MET2     #8e24aa
    MET3     #00897b
    MET4     #6d4c41
    MET5     #546e7a
    TOPMET1  #fdd835
}

# FLAT CIF FROM MAGIC
set work [file normalize [file join [file dirname $output] .layout_png_$cell]]
file mkdir $work
set script [file join $work flatten.tcl]
set handle [open $script w]
puts $handle "gds read [file normalize $gds]"
puts $handle "load $cell"
puts $handle "flatten -nolabels ${cell}_flat"
puts $handle "load ${cell}_flat"
puts $handle "cif write [file join $work flat]"
puts $handle "quit -noprompt"
close $handle
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
exec magic -dnull -noconsole -rcfile $rcfile $script >& [file join $work magic.log]
set cif [file join $work flat.cif]
if {![file readable $cif]} {
    puts stderr "layout_png: Magic wrote no CIF, see [file join $work magic.log]"
    exit 1
}

# BOXES AND POLYGONS
set handle [open $cif]
set text [read $handle]
close $handle
if {![regexp {DS\s+\d+\s+(\d+)\s+(\d+)\s*;} $text -> scale_a scale_b]} {
    puts stderr "layout_png: $cif has no symbol definition"
    exit 1
}
set unit [expr {0.01 * $scale_a / $scale_b}]
set layer {}
set shapes [dict create]
foreach statement [split $text ";"] {
    set words [regexp -all -inline {\S+} $statement]
    switch -- [lindex $words 0] {
        L {set layer [lindex $words 1]}
        B {
            lassign [lrange $words 1 4] length width centre_x centre_y
            set x0 [expr {($centre_x - $length / 2.0) * $unit}]
            set y0 [expr {($centre_y - $width / 2.0) * $unit}]
            set x1 [expr {($centre_x + $length / 2.0) * $unit}]
            set y1 [expr {($centre_y + $width / 2.0) * $unit}]
            dict lappend shapes $layer [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1]
        }
        P {
            dict lappend shapes $layer [lmap value [lrange $words 1 end] {expr {$value * $unit}}]
        }
    }
}
if {![dict size $shapes]} {
    puts stderr "layout_png: $cif holds no shapes"
    exit 1
}

# PLOT
set commands {}
set index 1
set low_x Inf
set low_y Inf
set high_x -Inf
set high_y -Inf
foreach {name colour} $colours {
    if {![dict exists $shapes $name]} continue
    foreach polygon [dict get $shapes $name] {
        set points {}
        foreach {x y} $polygon {
            lappend points "$x,$y"
            set low_x [expr {min($low_x, $x)}]
            set low_y [expr {min($low_y, $y)}]
            set high_x [expr {max($high_x, $x)}]
            set high_y [expr {max($high_y, $y)}]
        }
        lappend commands "set object $index polygon from [join $points { to }] to [lindex $points 0]\
            fc rgb '$colour' fs transparent solid 0.45 border lc rgb '$colour' lw 0.3 front"
        incr index
    }
}
set width [expr {$high_x - $low_x}]
set height [expr {$high_y - $low_y}]
set pixels_x 900
set pixels_y [expr {max(200, int(900 * $height / $width) + 60)}]
set pipe [open "| gnuplot 2>@stderr" w]
puts $pipe "set terminal pngcairo size $pixels_x,$pixels_y font ',9'"
puts $pipe "set output '$output'"
puts $pipe "set size ratio -1"
puts $pipe "set xlabel 'um'"
puts $pipe "set title '$cell, [format %.1f $width] x [format %.1f $height] um'"
puts $pipe [join $commands \n]
puts $pipe "plot \[$low_x:$high_x\] \[$low_y:$high_y\] NaN notitle"
close $pipe
file delete -force $work
