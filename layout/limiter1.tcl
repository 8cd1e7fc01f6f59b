units microns

# A copy left by an earlier build would be loaded and drawn over.
file delete limiter1.mag
load limiter1 -force
cellname delete (UNNAMED)
box 0 0 0 0

# FLOORPLAN
# Every block stands on y = 0 above a channel of horizontal Metal3 tracks, one a net.
# Terminals drop straight down to their track, gates, taps and resistor heads on Metal2 and
# sources and drains on Metal4. The capacitors lie above the row and come down on Metal4
# inside the x range of a resistor array, where nothing else runs on Metal4.
set cursor 0.0
set drops {}
set rises {}
set column 1.92                 ;# rsil pitch, adjacent guard rings shared
set apart 0.92                  ;# more between columns of unequal height, whose ring contacts differ
set track_top -2.0
set track_pitch 0.6

# One track a net. The supplies come first, so their many drops cross no other track, then
# the fast nodes of the stage with free tracks between them, each side apart from the other.
# The long servo nodes get free tracks too.
set order {vdd vss - gate_p - top_p - shift_p - - - gate_n - top_n - shift_n -
    inp inn - bias_p - vsink - sense - inject_gate feed_gate error_a error_b error_m error_tail
    target target_foot en_loc enb q0 q1 ib}

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc drop {net layer x y} {
    lappend ::drops [list $net $layer $x $y]
}

proc rise {net x y} {
    lappend ::rises [list $net $x $y]
}

# The outputs leave upwards to their own tracks above the row, away from the channel.
set lifted {outp outn}
set lifts {}
set row_top 0.0

proc route {net layer x y} {
    if {[lsearch -exact $::lifted $net] >= 0} {
        lappend ::lifts [list $net $layer $x $y]
    } else {
        drop $net $layer $x $y
    }
}

# Each cell is generated away from the others and then moved, or an identical one already
# placed at the same spot refuses it.
set spot 0
proc spot {} {
    incr ::spot
    set x [expr {-5000.0 - 50.0 * $::spot}]
    box $x -5000 $x -5000
}

proc point {label} {
    findlabel $label
    lassign [box values] x y
    return [list $x $y]
}

proc gap {width} {
    set ::cursor [expr {$::cursor + $width}]
}

# MOS
# Gate contacts face the channel. Contacts of even index take one net and odd the other, and
# with several fingers each set is tied by a Metal3 strap across the diffusion. Devices carry
# no ring of their own, since each group gets one.
proc mos {name model w l nf gate even odd} {
    spot
    # Several fingers get contact vias over half their width only: less Metal2 between source and
    # drain, and long fingers keep their Metal2 clear of the gate straps.
    # A narrow single finger takes no generated gate via, which would sit too near its contacts.
    set cover [expr {$nf > 1 ? 50 : 100}]
    set narrow [expr {$nf == 1 && $w <= 0.5}]
    set up [expr {[lsearch -exact $::lifted $gate] >= 0}]
    magic::gencell sg13g2::$model $name w $w l $l nf $nf topc $up botc [expr {!$up}] guard 0 \
        conn_gates [expr {$nf > 1}] viasrc $cover viadrn $cover viagate [expr {$narrow ? 0 : 100}]
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set margin [expr {max($narrow ? 0.6 : 0.0, $::spread)}]
    set space [expr {$model eq "sg13_lv_nmos" ? 0.5 : -0.01}]
    move to [expr {$::cursor + $margin}] 0
    set ::cursor [expr {$::cursor + $x1 - $x0 + 2 * $margin + $space}]
    set ::group_top [expr {max($::group_top, $y1 - $y0)}]
    set ::row_top [expr {max($::row_top, $y1 - $y0)}]
    select clear

    set pitch [expr {$l + 0.38}]
    lassign [point $name/[expr {$nf > 1 ? "D0" : "D"}]] xs ys
    lassign [point $name/G] xg yg
    set xg [expr {$xs + $pitch / 2.0}]

    if {$nf == 1} {
        foreach k {0 1} net [list $even $odd] {
            set x [expr {$xs + $k * $pitch}]
            set out [expr {$k ? 1 : -1}]
            if {$w < 0.5} {
                set outer [expr {$x + $out * 0.25}]
                rect metal1 [expr {min($x, $outer)}] [expr {$ys - 0.12}] [expr {max($x, $outer)}] [expr {$ys + 0.12}]
            }
            if {$w < 1} {
                set edge [expr {$x + $out * 0.1}]
                set outer [expr {$x + $out * 0.35}]
                rect metal2 [expr {min($edge, $outer)}] [expr {$ys - 0.25}] [expr {max($edge, $outer)}] [expr {$ys + 0.25}]
            }
            rect metal3 [expr {$x - 0.1}] [expr {$ys - 0.4}] [expr {$x + 0.1}] [expr {$ys + 0.4}]
            cut via2 $x $ys
            if {$::spread > 0} {
                set jog [expr {$x + $out * ($::spread + 0.15)}]
                rect metal3 [expr {min($x, $jog)}] [expr {$ys - 0.1}] [expr {max($x, $jog)}] [expr {$ys + 0.1}]
                set x [expr {$x + $out * $::spread}]
            }
            cut via3 $x $ys
            route $net metal4 $x $ys
        }
    } else {
        foreach parity {0 1} net [list $even $odd] {
            set y [expr {$ys + ($parity ? 0.3 : -0.3)}]
            set last [expr {$nf - ($nf - $parity) % 2}]
            set low [expr {$xs + $parity * $pitch - 0.15}]
            set high [expr {$xs + $last * $pitch + 0.15}]
            set short [expr {max(0.0, (0.8 - ($high - $low)) / 2.0)}]
            rect metal3 [expr {$low - $short}] [expr {$y - 0.1}] [expr {$high + $short}] [expr {$y + 0.1}]
            for {set k $parity} {$k <= $nf} {incr k 2} {
                cut via2 [expr {$xs + $k * $pitch}] $y
            }
            set x [expr {$xs + $parity * $pitch}]
            cut via3 $x $y
            route $net metal4 $x $y
        }
    }
    if {$narrow} {
        rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.31}] [expr {$xg + 0.15}] [expr {$yg + 0.08}]
        cut via1 $xg [expr {$yg - 0.2}]
        drop $gate metal2 $xg [expr {$yg - 0.2}]
    } else {
        route $gate metal2 $xg $yg
    }
}

# GROUPS
# A group of devices sits in one ring (a well and its tap ring for PMOS), tied to its supply
# from the lower left corner.
set group_left 0.0
set group_top 0.0
set spread 0.0                  ;# sideways step of single-finger drops, to part two fast nodes

proc group {} {
    set ::cursor [expr {$::cursor + 1.2}]
    set ::group_left $::cursor
    set ::group_top 0.0
}

proc ring {kind} {
    set x0 [expr {$::group_left - 0.7}]
    set x1 [expr {$::cursor + 0.7}]
    set y0 -0.7
    box $x0 $y0 $x1 [expr {$::group_top + 0.7}]
    if {$kind eq "pmos"} {
        sg13g2::nwell_draw
        set net vdd
    } else {
        sg13g2::subconn_guard_draw
        set net vss
    }
    pad metal1 $x0 $y0
    cut via1 $x0 $y0
    drop $net metal2 $x0 $y0
    set ::cursor [expr {$x1 + 1.0}]
}

# RSIL
# A bar is centred on x with the lower edge of its ring at y0. It returns its heads, lower first.
proc bar {name l x y0} {
    spot
    magic::gencell sg13g2::rsil $name w 0.5 l $l res_diff_spacing 0.63 end_spacing 0.63 bar 0
    select cell $name
    lassign [box values] x0 - x1
    move to [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y0 - 0.46}]
    select clear
    set heads [list [point $name/R2] [point $name/R1]]
    foreach head $heads {
        lassign $head xh yh
        rect metal2 [expr {$xh - 0.18}] [expr {$yh - 0.25}] [expr {$xh + 0.18}] [expr {$yh + 0.25}]
    }
    return $heads
}

proc head_drop {net head} {
    drop $net metal2 {*}$head
}

# Metal2 between two heads at the same height, or along one column
proc link {a b} {
    lassign $a xa ya
    lassign $b xb yb
    rect metal2 [expr {min($xa, $xb) - 0.18}] [expr {min($ya, $yb) - 0.15}] \
        [expr {max($xa, $xb) + 0.18}] [expr {max($ya, $yb) + 0.15}]
}

# Metal3 bridge over other columns, at height y outside the array
proc bridge {a b y} {
    lassign $a xa ya
    lassign $b xb yb
    foreach x [list $xa $xb] yh [list $ya $yb] {
        rect metal2 [expr {$x - 0.1}] [expr {min($yh, $y) - 0.15}] [expr {$x + 0.1}] [expr {max($yh, $y) + 0.15}]
        cut via2 $x $y
    }
    rect metal3 [expr {min($xa, $xb) - 0.15}] [expr {$y - 0.1}] [expr {max($xa, $xb) + 0.15}] [expr {$y + 0.1}]
}

# Both heads of a dummy go to its ring, so the dummy is shorted.
proc dummy {name l x y0} {
    foreach head [bar $name $l $x $y0] side {-1 1} {
        lassign $head xh yh
        set ye [expr {$side < 0 ? $y0 : $yh + 0.86}]
        rect metal1 [expr {$xh - 0.23}] [expr {min($yh, $ye) - 0.08}] [expr {$xh + 0.23}] [expr {max($yh, $ye) + 0.08}]
    }
}

# Ring of an array to vss, from its lower left corner
proc ring_drop {x y} {
    pad metal1 $x $y
    cut via1 $x $y
    drop vss metal2 $x $y
}

# ARRAYS
# Every long resistor is folded into bars of about 35.5 um, so the arrays are short and wide
# and share one height. An array is a row of bars between two dummies in one ring, with its
# lower edge at y_array. The columns are given left to right as pairs of name and length,
# and a bar of another length than its neighbour stands apart from it.
set y_array 0.0
set bar_column [dict create]
set bar_heads [dict create]

proc resistor_array {tag columns {tie 1}} {
    set y0 $::y_array
    set x [expr {$::cursor + $::column / 2.0}]
    if {$tie} {
        ring_drop [expr {$x - $::column / 2.0}] $y0
    }
    set previous [lindex $columns 0 1]
    dummy ${tag}_dummy_left $previous $x $y0
    set index 0
    foreach item $columns {
        lassign $item name length
        set x [expr {$x + $::column + ($length != $previous ? $::apart : 0)}]
        set previous $length
        dict set ::bar_column $name $index
        dict set ::bar_heads $name [bar $name $length $x $y0]
        incr index
    }
    set x [expr {$x + $::column}]
    dummy ${tag}_dummy_right $previous $x $y0
    set ::cursor [expr {$x + $::column / 2.0}]
    return [expr {$x - $::column / 2.0}]
}

proc head {name end} {
    return [lindex [dict get $::bar_heads $name] [expr {$end eq "top" ? 1 : 0}]]
}

# STRINGS
# A string enters its first bar at the lower head and joins the bars in the order given, at
# alternate ends. Bars side by side join on Metal2, and others are bridged on Metal3 over
# the array (upper ends) or under it (lower ends), each bridge on the first line that is free
# along its span.
proc strings {list} {
    set bridges {}
    set top_heads {}
    foreach names $list {
        foreach name $names {
            lappend top_heads [lindex [head $name top] 1]
        }
        for {set k 0} {$k < [llength $names] - 1} {incr k} {
            set a [lindex $names $k]
            set b [lindex $names [expr {$k + 1}]]
            set end [expr {$k % 2 ? "bottom" : "top"}]
            if {abs([dict get $::bar_column $a] - [dict get $::bar_column $b]) == 1} {
                link [head $a $end] [head $b $end]
            } else {
                lappend bridges [list $end [head $a $end] [head $b $end]]
            }
        }
    }
    set y_over [expr {[tcl::mathfunc::max {*}$top_heads] + 1.6}]
    set y_under [expr {$::y_array - 1.0}]
    set lines [dict create top {} bottom {}]
    foreach item $bridges {
        lassign $item end a b
        set low [expr {min([lindex $a 0], [lindex $b 0]) - 0.6}]
        set high [expr {max([lindex $a 0], [lindex $b 0]) + 0.6}]
        set taken [dict get $lines $end]
        for {set line 0} {$line < [llength $taken]} {incr line} {
            set free 1
            foreach span [lindex $taken $line] {
                if {$low < [lindex $span 1] && [lindex $span 0] < $high} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
        }
        if {$line == [llength $taken]} {
            lappend taken {}
        }
        lset taken $line [concat [lindex $taken $line] [list [list $low $high]]]
        dict set lines $end $taken
        if {$end eq "top"} {
            set y [expr {$y_over + 0.6 * $line}]
        } else {
            set y [expr {$y_under - 0.6 * $line}]
            if {$y < $::track_top + 1.0} {
                error "no room under the array for bridge line $line"
            }
        }
        bridge $a $b $y
    }
}

# CMIM
# The plate lies over an array or above the device row with its lower edge at y_bottom. The
# bottom plate (Metal5) leaves downwards by a tab at x_bottom, the top plate by a TopMetal1
# strap to a via stack at x_top, and both go down to the channel on Metal4 inside the x range
# of an array.
proc cap {name side top bottom x_left y_bottom x_top x_bottom} {
    spot
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set height [expr {$y1 - $y0}]
    move to $x_left $y_bottom
    select clear
    set centre [expr {$y_bottom + $height / 2.0}]

    rect metal5 [expr {$x_bottom - 0.3}] [expr {$y_bottom - 1.0}] [expr {$x_bottom + 0.3}] [expr {$y_bottom + 0.3}]
    cut via4 $x_bottom [expr {$y_bottom - 0.7}]
    rect metal4 [expr {$x_bottom - 0.1}] [expr {$y_bottom - 0.85}] [expr {$x_bottom + 0.1}] [expr {$y_bottom - 0.55}]
    rise $bottom $x_bottom [expr {$y_bottom - 0.7}]

    set y_stack [expr {$y_bottom - 2.4}]
    rect metal6 [expr {$x_top - 0.9}] [expr {$y_stack - 0.82}] [expr {$x_top + 0.9}] $centre
    spot
    magic::gencell sg13g2::via ${name}_top metalbot metal4 metaltop metal6
    select cell ${name}_top
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x_top - ($x1 - $x0) / 2.0}] [expr {$y_stack - ($y1 - $y0) / 2.0}]
    select clear
    rise $top $x_top $y_stack
}

# DIVIDER
# Ten bars above thirteen in one snake between dummies, with the vdd and target taps at the lower
# end. The other 25 bars of the lower part stand above the servo groups and are drawn with them.
# All bars are about as long, so the ratio holds with the heads' resistance too.
set columns {}
for {set k 1} {$k <= 10} {incr k} {
    lappend columns [list Xtarget_top_$k 35.6]
}
for {set k 1} {$k <= 13} {incr k} {
    lappend columns [list Xtarget_bottom_$k 35.16]
}
set divider_left $cursor
resistor_array Xtarget $columns
set divider_right $cursor
set snake {}
foreach item $columns {
    lappend snake [lindex $item 0]
}
strings [list $snake]
head_drop vdd [head Xtarget_top_1 bottom]
head_drop target [head Xtarget_top_10 bottom]
gap 1.5

# DROP SERVO, SHIFT SERVO AND POWER-DOWN
group
mos Xtarget_switch sg13_lv_nmos 2 0.13 1 en_loc target_foot vss
mos Xenable_n sg13_lv_nmos 0.5 0.13 1 enb en_loc vss
mos Xerror_tail sg13_lv_nmos 2 0.5 1 ib error_tail vss
mos Xerror_a1 sg13_lv_nmos 1 0.13 1 target error_a error_tail
mos Xerror_a2 sg13_lv_nmos 1 0.13 1 target error_a error_tail
mos Xerror_mirror sg13_lv_nmos 1 0.5 1 error_m error_m vss
mos Xerror_down sg13_lv_nmos 1 0.5 1 error_m bias_p vss
mos Xpark_error_m sg13_lv_nmos 1 0.13 1 enb error_m vss
mos Xreference sg13_lv_nmos 2 0.5 1 ib ib vss
mos Xfeed_ref sg13_lv_nmos 2 0.5 1 ib feed_gate vss
mos Xsense_diode sg13_lv_nmos 1 0.5 1 sense sense vss
mos Xsteer sg13_lv_nmos 1 0.5 1 sense vsink vss
mos Xsink_master sg13_lv_nmos 0.5 0.26 1 vsink vsink vss
mos Xinject_copy sg13_lv_nmos 0.5 0.26 1 vsink inject_gate vss
mos Xpark_vsink sg13_lv_nmos 1 0.13 1 enb vsink vss
mos Xpark_sense sg13_lv_nmos 1 0.13 1 enb sense vss
ring nmos
group
mos Xenable_p sg13_lv_pmos 1 0.13 1 enb en_loc vdd
mos Xerror_load_a sg13_lv_pmos 2 0.5 1 error_a error_a vdd
mos Xerror_load_b sg13_lv_pmos 2 0.5 1 error_b error_b vdd
mos Xerror_up sg13_lv_pmos 2 0.5 1 error_b bias_p vdd
mos Xerror_turn sg13_lv_pmos 2 0.5 1 error_a error_m vdd
mos Xpark_bias_p sg13_lv_pmos 1 0.13 1 en_loc bias_p vdd
mos Xpark_error_a sg13_lv_pmos 1 0.13 1 en_loc error_a vdd
mos Xpark_error_b sg13_lv_pmos 1 0.13 1 en_loc error_b vdd
mos Xfeed sg13_lv_pmos 1.75 0.5 2 feed_gate vdd vsink
mos Xfeed_master sg13_lv_pmos 2 0.5 1 feed_gate feed_gate vdd
mos Xinject_master sg13_lv_pmos 1 0.5 1 inject_gate inject_gate vdd
mos Xpark_feed_gate sg13_lv_pmos 1 0.13 1 en_loc feed_gate vdd
mos Xpark_inject_gate sg13_lv_pmos 1 0.13 1 en_loc inject_gate vdd
ring pmos

# DIVIDER, UPPER PART
# Above the servo groups, clear of their wells. The string comes over from the lower part at
# the top, snakes back to the left and leaves on Metal3 under the bars for a corridor beside
# the lower part, where target_foot drops to the channel. The ring is tied across the corridor
# on Metal1, since a drop of its own would cross the transistors.
set y_upper 5.0
set below $cursor
set cursor [expr {$divider_right + 2.0}]
set upper_left $cursor
set y_array $y_upper
set columns {}
for {set k 38} {$k >= 14} {incr k -1} {
    lappend columns [list Xtarget_bottom_$k 35.16]
}
resistor_array Xtarget_upper $columns 0
set snake {}
foreach item $columns {
    lappend snake [lindex $item 0]
}
strings [list $snake]
set y_array 0.0
set cursor $below

set tops {}
foreach item $columns {
    lappend tops [lindex [head [lindex $item 0] top] 1]
}
bridge [head Xtarget_bottom_13 top] [head Xtarget_bottom_14 top] [expr {[tcl::mathfunc::max {*}$tops] + 1.6}]

set corridor [expr {$divider_right + 0.9}]
set y_escape [expr {$y_upper - 1.0}]
lassign [head Xtarget_bottom_38 bottom] xf yf
bridge [list $xf $yf] [list $corridor $y_escape] $y_escape
drop target_foot metal2 $corridor $y_escape
rect metal1 [expr {$divider_right - 0.15}] [expr {$y_upper - 0.15}] [expr {$upper_left + 0.15}] [expr {$y_upper + 0.15}]

gap 0.5

# CLAMP ARRAY
# Six bars for each clamp resistor, 48 in common centroid (p n n p) from the right, in one snake
# a side. The top ends sit at the right, beside the Q switches, and the shift ends at the left.
# Every joint of the string loads the output through the series switch, so the string takes
# the shortest joints (half of them Metal2 links) and the shift node the long track instead.
set columns {}
for {set index 0} {$index < 48} {incr index} {
    lappend columns {}
}
foreach side {p n} first {0 1} {
    set visits {}
    for {set r $first} {$r < 48} {incr r 4} {
        lappend visits $r [expr {$r + 3 - 2 * $first}]
    }
    set clamp_$side {}
    set number 0
    foreach r $visits {
        incr number
        set name Xclamp[expr {($number - 1) / 6 + 1}]_${side}_[expr {($number - 1) % 6 + 1}]
        lset columns [expr {47 - $r}] [list $name 35.67]
        lappend clamp_$side $name
    }
}
resistor_array Xclamp $columns
strings [list $clamp_p $clamp_n]
foreach side {p n} {
    head_drop top_$side [head [lindex [set clamp_$side] 0] bottom]
    head_drop shift_$side [head [lindex [set clamp_$side] end] bottom]
}
gap 0.5

# Q SWITCHES AND SHIFT INJECTION
# Between the top ends of the clamp array and the level array. The switches step their drops
# apart, since each one bridges the top and the shift node.
group
set spread 0.8
foreach side {p n} {
    mos Xfixed_$side sg13_lv_pmos 0.75 0.13 1 enb top_$side shift_$side
    mos Xshort_b_$side sg13_lv_pmos 0.375 0.13 1 q0 shift_$side top_$side
    mos Xshort_a_$side sg13_lv_pmos 0.75 0.13 1 q1 top_$side shift_$side
    gap 1.0
}
set spread 0.0
mos Xinject_p sg13_lv_pmos 2.2 0.5 5 inject_gate vdd shift_p
mos Xinject_n sg13_lv_pmos 2.2 0.5 5 inject_gate vdd shift_n
ring pmos
gap 0.5

# LEVEL ARRAY
# Two bars for each level resistor, p n n p three times. The strings run left to right, from
# the shift node beside the Q switches to the load gate beside the sinks.
set columns {}
set level_p {}
set level_n {}
foreach side {p n n p p n n p p n n p} {
    set number [llength [set level_$side]]
    set name Xlevel[expr {$number / 2 + 1}]_${side}_[expr {$number % 2 + 1}]
    lappend level_$side $name
    lappend columns [list $name 35.5]
}
set level_left $cursor
set level_right [resistor_array Xlevel $columns]
strings [list $level_p $level_n]
foreach side {p n} {
    head_drop shift_$side [head [lindex [set level_$side] 0] bottom]
    head_drop gate_$side [head [lindex [set level_$side] end] bottom]
}
gap 1.5

# LOAD GATES
# The series switches lead the PMOS group, since they carry the clamp end of the Q string.
group
mos Xsink_p sg13_lv_nmos 2 0.26 2 vsink vss gate_p
mos Xsink_n sg13_lv_nmos 2 0.26 2 vsink vss gate_n
ring nmos
group
mos Xseries_p sg13_lv_pmos 2 0.13 5 enb top_p outp
mos Xseries_n sg13_lv_pmos 2 0.13 5 enb top_n outn
mos Xpark_gate_p sg13_lv_pmos 1 0.13 1 en_loc gate_p vdd
mos Xsense_p sg13_lv_pmos 2 0.13 1 gate_p sense vdd
mos Xsense_n sg13_lv_pmos 2 0.13 1 gate_n sense vdd
mos Xpark_gate_n sg13_lv_pmos 1 0.13 1 en_loc gate_n vdd

# LOADS
# Loads in three-finger units, ABBA, and bleeds in five-finger units, p n n p p n.
# The outputs take the odd contacts.
foreach side {p n n p} index {1 1 2 2} {
    mos Xload_${side}_$index sg13_lv_pmos 2 0.13 3 gate_$side vdd out$side
}
foreach side {p n n p p n} index {1 1 2 2 3 3} {
    mos Xbleed_${side}_$index sg13_lv_pmos 2 0.16 5 bias_p vdd out$side
}
ring pmos

# INPUT PAIR
# Two-finger units, ABBA, sources outside.
group
foreach side {p n n p} index {1 1 2 2} {
    set drain [expr {$side eq "p" ? "outn" : "outp"}]
    mos Xin_${side}_$index sg13_lv_nmos 2 0.13 2 in$side vss $drain
}
mos Xpark_outp sg13_lv_nmos 1 0.13 1 enb outp vss
mos Xpark_outn sg13_lv_nmos 1 0.13 1 enb outn vss
mos Xerror_b1 sg13_lv_nmos 1 0.13 1 outp error_b error_tail
mos Xerror_b2 sg13_lv_nmos 1 0.13 1 outn error_b error_tail
ring nmos

# CAPACITORS
# The bypass capacitors sit side by side above the level array and come down inside it, each
# shift plate near the shift ends of the level strings and each gate plate near the gate ends.
# The servo capacitors sit above the divider.
set level_middle [expr {($level_left + $level_right) / 2.0}]
set y_cap [expr {$y_array + 6.0}]
cap Xbypass_p 20 shift_p gate_p [expr {$level_middle - 22.7}] $y_cap [expr {$level_middle - 12.0}] [expr {$level_middle - 2.5}]
cap Xbypass_n 20 shift_n gate_n [expr {$level_middle + 1.5}] $y_cap [expr {$level_middle + 3.0}] [expr {$level_middle + 12.0}]
cap Xsink_cap 19 vsink vss [expr {$divider_left + 8.0}] $y_cap [expr {$divider_left + 19.0}] [expr {$divider_left + 13.0}]
cap Xerror_cap 10 bias_p vss [expr {$divider_left + 32.0}] $y_cap [expr {$divider_left + 37.0}] [expr {$divider_left + 34.0}]

# CHANNEL
set span [dict create]
foreach item [concat $drops $rises] {
    lassign $item net layer x
    if {[llength $item] == 3} {
        set x $layer
    }
    if {[lsearch -exact $order $net] < 0} {
        error "no track for $net"
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
set index 0
foreach net $order {
    set y [expr {$track_top - $index * $track_pitch}]
    incr index
    if {$net eq "-"} {
        continue
    }
    dict set track $net $y
    lassign [dict get $span $net] low high
    rect metal3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
}
foreach item $drops {
    lassign $item net layer x y
    set yt [dict get $track $net]
    rect $layer [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    cut [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $yt
}
foreach item $rises {
    lassign $item net x y
    set yt [dict get $track $net]
    foreach other $drops {
        lassign $other - layer other
        if {$layer eq "metal4" && abs($other - $x) < 0.5} {
            error "rise of $net at $x meets a drop at $other"
        }
    }
    rect metal4 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    cut via3 $x $yt
}

# NET NAMES
foreach net [dict keys $track] {
    set y [dict get $track $net]
    set x [lindex [dict get $span $net] 0]
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
}

# OUTPUT TRACKS
set index 0
foreach net $lifted {
    set y [expr {$row_top + 1.5 + $index * 4 * $track_pitch}]
    incr index
    dict set track $net $y
    set low 1e9
    set high -1e9
    foreach item $lifts {
        lassign $item name layer x
        if {$name eq $net} {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
    }
    dict set span $net [list $low $high]
    rect metal3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
    box [expr {$low - 0.1}] [expr {$y - 0.1}] [expr {$low + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
}
foreach item $lifts {
    lassign $item net layer x y
    set yt [dict get $track $net]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    cut [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $yt
}

# PORTS
set number 0
foreach net {vdd vss inp inn outp outn ib q1 q0 enb} {
    set y [dict get $track $net]
    set x [lindex [dict get $span $net] 0]
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    select area label
    port make [incr number]
    select clear
}

select top cell
writeall force
gds write limiter1.gds
quit -noprompt
