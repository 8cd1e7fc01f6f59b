# Start from an empty cell: load would otherwise read the last run's limiter2.mag.
file delete -force limiter2.mag
units microns
load limiter2 -force
cellname delete (UNNAMED)
box 0 0 0 0

# DRAWING RULES
# One row of devices, bottoms at y = 0, over a channel of horizontal Metal3 tracks, and the
# resistor band under the channel. Every device terminal drops straight down to its own net's
# track: gates and taps on Metal2, sources and drains on Metal4. Sources on the supply go up to
# the tap ring on Metal1 instead. String ends and capacitor plates rise to their tracks on Metal5.
set track_top -1.2
set track_pitch 0.6
set cursor 0.0
set drops {}

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Drain and source contacts of several fingers get no generator via: a via at the strap alone
# keeps each contact's Metal2 short, so the drain sees less of the source beside it. Its pad
# grows toward the middle of the diffusion, away from the gate strap.
proc contact_via {x y toward} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {min($y - 0.15, $toward)}] [expr {$x + 0.15}] [expr {max($y + 0.15, $toward)}]
    via via2 $x $y
}

proc drop {net layer x y} {
    lappend ::drops [list $net $layer $x $y]
}

proc label_point {name} {
    findlabel $name
    lassign [box values] x y
    return [list $x $y]
}

# A new instance must not land on an earlier copy of the same cell, so each is made away from
# the row and then moved into place.
set made 0
proc fresh {} {
    set y [expr {-100 - 10 * [incr ::made]}]
    box -100 $y -100 $y
}

proc place {name gap} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set x [expr {$::cursor + $gap}]
    move to $x 0
    set ::cursor [expr {$x + $x1 - $x0}]
    select clear
    return [list $x 0 [expr {$x + $x1 - $x0}] [expr {$y1 - $y0}]]
}

# MOS
# Gate contacts face the channel. Contacts of even index take one net, odd the other; with
# several fingers each set is joined by its own Metal3 strap across the diffusion, which drops
# at its first contact, or at its last for a net in far.
proc mos {name model w l nf gate even odd {gap 0} {far {}}} {
    set supply [expr {[string match *pmos $model] ? "vdd" : "vss"}]
    set small [expr {$nf == 1 && $w < 0.58}]
    set options [list topc 0 botc 1 guard 1 conn_gates [expr {$nf > 1}] set_y_to_guard 0.35]
    if {$small} {
        lappend options viagate 0 set_y_to_guard 0.8
    }
    if {$nf > 1} {
        lappend options viasrc 0 viadrn 0 diffcov 60
    }
    if {$even eq $supply} {
        lappend options viadrn 0
    }
    if {$odd eq $supply} {
        lappend options viasrc 0
    }
    fresh
    magic::gencell sg13g2::$model $name w $w l $l nf $nf {*}$options
    lassign [place $name $gap] left bottom right top
    set pitch [expr {$l + 0.38}]
    lassign [label_point $name/[expr {$nf > 1 ? "D0" : "D"}]] x0 ymid
    lassign [label_point $name/G] xg yg

    set offset [expr {$w >= 2 && $l < 0.42 ? 0.55 : 0.3}]
    foreach parity {0 1} net [list $even $odd] {
        set first [expr {$x0 + $parity * $pitch}]
        set last [expr {$x0 + ($nf - ($nf - $parity) % 2) * $pitch}]
        if {$net eq $supply} {
            for {set x $first} {$x < $last + 0.01} {set x [expr {$x + 2 * $pitch}]} {
                rect metal1 [expr {$x - 0.13}] $ymid [expr {$x + 0.13}] [expr {$top - 0.33}]
            }
        } elseif {$nf == 1} {
            if {$w < 0.5} {
                rect metal1 [expr {$first - 0.13}] [expr {$ymid - 0.08}] [expr {$first + 0.13}] [expr {$ymid + 0.32}]
            }
            rect metal2 [expr {$first - 0.15}] [expr {$ymid - 0.1}] [expr {$first + 0.15}] [expr {$ymid + 0.4}]
            rect metal3 [expr {$first - 0.15}] [expr {$ymid - 0.1}] [expr {$first + 0.15}] [expr {$ymid + 0.4}]
            via via2 $first [expr {$ymid + 0.15}]
            via via3 $first [expr {$ymid + 0.15}]
            drop $net metal4 $first [expr {$ymid + 0.15}]
        } else {
            set y [expr {$ymid + ($parity ? $offset : -$offset)}]
            set reach [expr {$first == $last ? 0.25 : 0.15}]
            rect metal3 [expr {$first - $reach}] [expr {$y - 0.15}] [expr {$last + $reach}] [expr {$y + 0.15}]
            for {set x $first} {$x < $last + 0.01} {set x [expr {$x + 2 * $pitch}]} {
                contact_via $x $y [expr {$y + ($parity ? -0.35 : 0.35)}]
            }
            set x [expr {$net in $far ? $last : $first}]
            via via3 $x $y
            drop $net metal4 $x $y
        }
    }

    # Gate
    # A narrow single device has no room for a gate via beside its drain and source, so the
    # gate contact is carried down on Metal1 first.
    if {$small} {
        rect metal1 [expr {$xg - 0.13}] [expr {$yg - 0.5}] [expr {$xg + 0.13}] $yg
        set yg [expr {$yg - 0.35}]
        via via1 $xg $yg
    }
    drop $gate metal2 [expr {$x0 + $pitch / 2.0}] $yg

    # Tap ring to its supply
    set xr [expr {$left + 0.46}]
    set yr [expr {$bottom + 0.46}]
    via via1 $xr $yr
    drop $supply metal2 $xr $yr
}

# INTERDIGITATED STRIP
# Two devices share one diffusion in units of two fingers about an odd contact: odd lists the
# drain net of each unit and gates its gate net (one net joins every gate). The even contacts
# take the common net. Each drain net has its own Metal3 strap along the strip, which drops at
# its first unit, or at its last for a net in far.
proc strip {name model l nf gates odd even {gap 0} {far {}}} {
    set supply [expr {[string match *pmos $model] ? "vdd" : "vss"}]
    set shared [expr {[llength $gates] == 1}]
    set options [list topc 0 botc 1 guard 1 conn_gates $shared set_y_to_guard 0.35 viasrc 0 diffcov 60]
    if {!$shared} {
        lappend options viagate 0 set_y_to_guard 0.8
    }
    lappend options viadrn [expr {$even eq $supply ? 0 : 40}]
    fresh
    magic::gencell sg13g2::$model $name w 2 l $l nf $nf {*}$options
    lassign [place $name $gap] left bottom right top
    set pitch [expr {$l + 0.38}]
    lassign [label_point $name/D0] x0 ymid
    lassign [label_point $name/[expr {$shared ? "G" : "G0"}]] xg yg

    # The common net drops at the far end, away from the drains' drops.
    if {$even eq $supply} {
        for {set k 0} {$k <= $nf} {incr k 2} {
            set x [expr {$x0 + $k * $pitch}]
            rect metal1 [expr {$x - 0.13}] $ymid [expr {$x + 0.13}] [expr {$top - 0.33}]
        }
    } else {
        rect metal3 [expr {$x0 - 0.15}] [expr {$ymid - 0.15}] [expr {$x0 + $nf * $pitch + 0.15}] [expr {$ymid + 0.15}]
        for {set k 0} {$k <= $nf} {incr k 2} {
            via via2 [expr {$x0 + $k * $pitch}] $ymid
        }
        set x [expr {$x0 + $nf * $pitch}]
        via via3 $x $ymid
        drop $even metal4 $x $ymid
    }

    # The two drain straps as far apart as the diffusion allows
    foreach net [lsort -unique $odd] y [list [expr {$ymid - 0.65}] [expr {$ymid + 0.65}]] {
        set units [lsearch -all -exact $odd $net]
        set first [expr {$x0 + (2 * [lindex $units 0] + 1) * $pitch}]
        set last [expr {$x0 + (2 * [lindex $units end] + 1) * $pitch}]
        rect metal3 [expr {$first - 0.15}] [expr {$y - 0.15}] [expr {$last + 0.15}] [expr {$y + 0.15}]
        foreach unit $units {
            contact_via [expr {$x0 + (2 * $unit + 1) * $pitch}] $y [expr {$y + ($y < $ymid ? 0.35 : -0.35)}]
        }
        set x [expr {$net in $far ? $last : $first}]
        via via3 $x $y
        drop $net metal4 $x $y
    }

    if {$shared} {
        drop $gates metal2 [expr {$x0 + $pitch / 2.0}] $yg
    } else {
        # The two gate contacts of a unit are joined on Metal1 below them, clear of the drain
        # contact between them, and leave by the unit's own via.
        foreach net $gates unit [lsearch -all $gates *] {
            set x [expr {$x0 + (2 * $unit + 1) * $pitch}]
            set y [expr {$yg - 0.4}]
            foreach finger {-0.5 0.5} {
                set xf [expr {$x + $finger * $pitch}]
                rect metal1 [expr {$xf - 0.13}] $y [expr {$xf + 0.13}] $yg
            }
            rect metal1 [expr {$x - $pitch / 2.0 - 0.13}] [expr {$y - 0.13}] [expr {$x + $pitch / 2.0 + 0.13}] [expr {$y + 0.13}]
            via via1 $x $y
            drop $net metal2 $x $y
        }
    }

    set xr [expr {$left + 0.46}]
    set yr [expr {$bottom + 0.46}]
    via via1 $xr $yr
    drop $supply metal2 $xr $yr
}

# RSIL
# A bar hangs from its top edge at top, so every bar of a band has its upper head at one
# height, facing the channel. Its heads carry Metal2 pads from the generator.
proc bar {name l x top} {
    fresh
    magic::gencell sg13g2::rsil $name w 0.5 l $l res_diff_spacing 0.63 end_spacing 0.63 bar 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}] [expr {$top - ($y1 - $y0)}]
    select clear
    return [list [label_point $name/R2] [label_point $name/R1]]
}

proc jumper {a b} {
    lassign $a xa ya
    lassign $b xb yb
    rect metal2 [expr {min($xa, $xb) - 0.18}] [expr {min($ya, $yb) - 0.2}] \
        [expr {max($xa, $xb) + 0.18}] [expr {max($ya, $yb) + 0.2}]
}

# Both heads of a dummy go to its own substrate ring, so the dummy is shorted.
proc dummy {name l x top} {
    lassign [bar $name $l $x $top] low high
    foreach head [list $low $high] {
        lassign $head xh yh
        rect metal1 [expr {$xh - 1.05}] [expr {$yh - 0.13}] $xh [expr {$yh + 0.13}]
        rect metal2 [expr {$xh - 0.18}] [expr {$yh - 0.25}] [expr {$xh + 0.18}] [expr {$yh + 0.25}]
    }
}

# Lengths on the 5 nm grid that add up to the whole string exactly
proc pieces {length count} {
    set units [expr {round($length / 0.005)}]
    set base [expr {$units / $count}]
    set extra [expr {$units % $count}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [format %.3f [expr {($base + ($i < $extra)) * 0.005}]]
    }
    return $result
}

# Folded string: bars side by side from slot first in direction step, joined at alternate ends
# on Metal2. An even count starts and ends on upper heads. Returns both free heads.
proc fold {prefix length count first step} {
    set heads {}
    set index 0
    foreach l [pieces $length $count] {
        set x [expr {$::band_x + ($first + $step * $index + 0.5) * $::pitch}]
        lappend heads [bar ${prefix}_[incr index] $l $x $::band_top]
    }
    for {set i 1} {$i < $count} {incr i} {
        set end [expr {$i % 2 ? 0 : 1}]
        jumper [lindex $heads [expr {$i - 1}] $end] [lindex $heads $i $end]
    }
    return [list [lindex $heads 0 1] [lindex $heads end [expr {$count % 2 ? 0 : 1}]]]
}

# A head goes up to Metal5, where its riser starts.
proc stack {head} {
    lassign $head x y
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    via via2 $x $y
    via via3 $x $y
    via via4 $x $y
}

# A riser may first run along the heads on Metal5 to x_up, clear of the other strings' ends.
proc riser {net x y {x_up {}}} {
    if {$x_up ne ""} {
        rect metal5 [expr {min($x, $x_up) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x_up) + 0.15}] [expr {$y + 0.15}]
        set x $x_up
    }
    lappend ::risers [list $net $x $y]
}

# CMIM
# The bottom plate's lower left corner goes to (x, y). The bottom plate (Metal5) leaves by a tab
# up to (tab, head), the top plate by a TopMetal1 strap up to (strap, head), where a via comes
# down to Metal5.
proc cap {name side x y head tab strap} {
    fresh
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    select cell $name
    move to $x $y
    select clear
    set middle [expr {$y + ($side + 1.2) / 2.0}]
    rect metal5 [expr {$tab - 0.5}] [expr {$y + $side + 0.7}] [expr {$tab + 0.5}] [expr {$head + 0.2}]
    rect metal6 [expr {$strap - 1.0}] $middle [expr {$strap + 1.0}] [expr {$head + 1.0}]
    rect metal5 [expr {$strap - 0.6}] [expr {$head - 0.6}] [expr {$strap + 0.6}] [expr {$head + 0.6}]
    rect via5 [expr {$strap - 0.5}] [expr {$head - 0.5}] [expr {$strap + 0.5}] [expr {$head + 0.5}]
}

# DROP SERVO, SHIFT SERVO AND POWER-DOWN
mos Xtarget_switch sg13_lv_nmos 2 0.13 1 en_loc target_foot vss 1.0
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
mos Xpark_sense sg13_lv_nmos 1 0.13 1 enb sense vss
mos Xpark_vsink sg13_lv_nmos 1 0.13 1 enb vsink vss

mos Xenable_p sg13_lv_pmos 1 0.13 1 enb en_loc vdd 1.0
mos Xerror_load_a sg13_lv_pmos 2 0.5 1 error_a error_a vdd
mos Xerror_load_b sg13_lv_pmos 2 0.5 1 error_b error_b vdd
mos Xerror_up sg13_lv_pmos 2 0.5 1 error_b bias_p vdd
mos Xerror_turn sg13_lv_pmos 2 0.5 1 error_a error_m vdd
mos Xpark_bias_p sg13_lv_pmos 1 0.13 1 en_loc bias_p vdd
mos Xpark_error_a sg13_lv_pmos 1 0.13 1 en_loc error_a vdd
mos Xpark_error_b sg13_lv_pmos 1 0.13 1 en_loc error_b vdd
mos Xpark_feed_gate sg13_lv_pmos 1 0.13 1 en_loc feed_gate vdd
mos Xpark_inject_gate sg13_lv_pmos 1 0.13 1 en_loc inject_gate vdd
mos Xfeed_master sg13_lv_pmos 2 0.5 1 feed_gate feed_gate vdd
mos Xfeed sg13_lv_pmos 1.75 0.5 2 feed_gate vdd vsink
mos Xinject_master sg13_lv_pmos 1 0.5 1 inject_gate inject_gate vdd

# Tail, its drain dropping beside the input pair
mos Xtail sg13_lv_nmos 2 0.5 90 ib vss tail 1.0 tail

# STAGE CORE
# The p side's load gate, shift and Q setting devices, the strips, then the n side's in mirror
# order, so the fast nodes of the two sides come out nearly alike.
set core [expr {$cursor + 1.0}]
mos Xinject_p sg13_lv_pmos 2.2 0.5 5 inject_gate shift_p vdd 1.0
mos Xsink_p sg13_lv_nmos 2 0.26 2 vsink vss gate_p 0 gate_p
mos Xsense_p sg13_lv_pmos 2 0.13 1 gate_p sense vdd
mos Xpark_gate_p sg13_lv_pmos 1 0.13 1 en_loc gate_p vdd
mos Xfixed_p sg13_lv_pmos 0.75 0.13 1 enb top_p shift_p
mos Xshort_b_p sg13_lv_pmos 0.38 0.13 1 q0 top_p shift_p
mos Xshort_a_p sg13_lv_pmos 0.75 0.13 1 q1 top_p shift_p
mos Xseries_p sg13_lv_pmos 2 0.13 5 enb outp top_p 0 outp
mos Xerror_b1 sg13_lv_nmos 1 0.13 1 outp error_b error_tail
mos Xpark_outp sg13_lv_nmos 1 0.13 1 enb outp vss

# Input pair, ABBA twice, on one diffusion with the tail between the units
strip Xin sg13_lv_nmos 0.13 16 {inp inn inn inp inp inn inn inp} \
    {outn outp outp outn outn outp outp outn} tail 1.0 outn

# Loads and bleeds, each strip interleaving both sides
strip Xload sg13_lv_pmos 0.13 12 {gate_p gate_n gate_n gate_p gate_p gate_n} \
    {outp outn outn outp outp outn} vdd 1.0 outn
strip Xbleed sg13_lv_pmos 0.16 36 bias_p \
    {outp outn outn outp outp outn outn outp outp outn outn outp outp outn outn outp outp outn} vdd 0 outn

mos Xpark_outn sg13_lv_nmos 1 0.13 1 enb outn vss 1.0
mos Xerror_b2 sg13_lv_nmos 1 0.13 1 outn error_b error_tail
mos Xseries_n sg13_lv_pmos 2 0.13 5 enb outn top_n 0 top_n
mos Xshort_a_n sg13_lv_pmos 0.75 0.13 1 q1 top_n shift_n
mos Xshort_b_n sg13_lv_pmos 0.38 0.13 1 q0 top_n shift_n
mos Xfixed_n sg13_lv_pmos 0.75 0.13 1 enb top_n shift_n
mos Xpark_gate_n sg13_lv_pmos 1 0.13 1 en_loc gate_n vdd
mos Xsense_n sg13_lv_pmos 2 0.13 1 gate_n sense vdd
mos Xsink_n sg13_lv_nmos 2 0.26 2 vsink vss gate_n
mos Xinject_n sg13_lv_pmos 2.2 0.5 5 inject_gate shift_n vdd 0 shift_n
set centre [expr {($core + $cursor) / 2.0}]

# CHANNEL TRACKS
# Track table, nearest the row first; nets joined by a slash share a track end to end. The Q
# nodes and the outputs, which set the bandwidth, keep an empty track on each side, and so do
# the two servo nodes that run the whole row. The two sides of a node meet on a track only end
# to end and far apart, since their coupling counts twice.
set order {top_p/outn - outp/top_n - shift_p/shift_n - gate_p - tail inp inn - gate_n - - bias_p -
    vsink - sense inject_gate feed_gate error_a error_b error_m error_tail target target_foot
    en_loc enb q0 q1 ib vdd vss}
set bottom [expr {$track_top - ([llength $order] - 1) * $track_pitch}]

# RESISTOR BAND
# Every rsil is folded into bars of about 35.6 um, which hang below the channel side by side:
# the divider, then the Q array under the stage core. Only the ends of a string rise to the
# channel, on Metal5 across the tracks. The capacitors sit over the band.
set pitch 2.84
set band_top [expr {$bottom - 0.75}]
set slots 62
set band_x [expr {$centre - $slots * $pitch / 2.0}]

# Q ARRAY
# Each side's level string and clamp string, the n side mirroring the p side, between two
# dummies. The clamp strings start at the array centre and the level strings end at its sides.
dummy Xq_dummy_left 35.5 [expr {$band_x + 0.5 * $pitch}] $band_top
lassign [fold Xlevel_p 213 6 1 1] gate_p shift_p
lassign [fold Xclamp_p 856 24 30 -1] top_p shift_clamp_p
lassign [fold Xclamp_n 856 24 31 1] top_n shift_clamp_n
lassign [fold Xlevel_n 213 6 60 -1] gate_n shift_n
dummy Xq_dummy_right 35.5 [expr {$band_x + 61.5 * $pitch}] $band_top
jumper $shift_p $shift_clamp_p
jumper $shift_n $shift_clamp_n
set head [lindex $top_p 1]
foreach net {gate_p shift_p shift_n gate_n} {
    stack [set $net]
    riser $net {*}[set $net]
}

# The Q nodes rise beside their Q setting devices, clear of the outputs' tracks.
set reach [dict create top_p -1e9 top_n 1e9]
foreach item $drops {
    lassign $item net layer x y
    if {$net eq "top_p"} {
        dict set reach top_p [expr {max([dict get $reach top_p], $x)}]
    } elseif {$net eq "top_n"} {
        dict set reach top_n [expr {min([dict get $reach top_n], $x)}]
    }
}
foreach net {top_p top_n} {
    stack [set $net]
    riser $net {*}[set $net] [dict get $reach $net]
}

set plate [expr {$head - 24.0}]
cap Xbypass_p 20 [expr {$band_x + 1.8}] $plate $head [lindex $gate_p 0] [lindex $shift_p 0]
cap Xbypass_n 20 [expr {$band_x + $slots * $pitch - 23.0}] $plate $head [lindex $gate_n 0] [lindex $shift_n 0]

# DIVIDER
# Forty-eight bars from vdd to the switch, with the taps (vdd, target, foot) on upper heads.
# The servo capacitors sit over it.
set band_x [expr {$band_x - 50 * $pitch - 0.5}]
dummy Xtarget_dummy_left 35.6 [expr {$band_x + 0.5 * $pitch}] $band_top
lassign [fold Xtarget_top 356 10 1 1] supply target_upper
lassign [fold Xtarget_bottom 1336 38 11 1] target target_foot
dummy Xtarget_dummy_right 35.6 [expr {$band_x + 49.5 * $pitch}] $band_top
jumper $target_upper $target
foreach net {supply target target_foot} {
    stack [set $net]
}
riser vdd {*}$supply
riser target {*}$target
riser target_foot {*}$target_foot

set x [expr {$band_x + 40.0}]
cap Xerror_cap 10 $x [expr {$head - 15.0}] $head [expr {$x + 2.0}] [expr {$x + 6.0}]
riser vss [expr {$x + 2.0}] $head
riser bias_p [expr {$x + 6.0}] $head
set x [expr {$band_x + 60.0}]
cap Xsink_cap 19 $x [expr {$head - 24.0}] $head [expr {$x + 2.0}] [expr {$x + 6.0}]
riser vss [expr {$x + 2.0}] $head
riser vsink [expr {$x + 6.0}] $head

# CHANNEL
set span [dict create]
foreach item [concat $drops $risers] {
    lassign $item net layer x y
    if {[llength $item] == 3} {
        lassign $item net x y
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
foreach entry $order index [lsearch -all $order *] {
    set y [expr {$track_top - $index * $track_pitch}]
    foreach net [split $entry /] {
        if {$net ne "-"} {
            dict set track $net $y
        }
    }
}

# A riser lands on its track by a via stack, which must keep clear of the Metal4 drops that
# pass there; where one does, the riser turns along the track on Metal5 to the nearest gap.
set landed {}
foreach item $risers {
    lassign $item net x y
    set yt [dict get $track $net]
    set free {}
    for {set step 0} {$step <= 120 && $free eq ""} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.05}] [expr {$x - $step * 0.05}]] {
            set clear 1
            foreach other $drops {
                lassign $other net_other layer xd yd
                if {$layer ne "metal4" || abs($xd - $candidate) > 0.65} {
                    continue
                }
                if {[dict get $track $net_other] - 0.15 < $yt + 0.45} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set free $candidate
                break
            }
        }
    }
    if {$free eq ""} {
        error "no landing for the $net riser at $x"
    }
    rect metal5 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$yt + 0.15}]
    rect metal5 [expr {min($x, $free) - 0.15}] [expr {$yt - 0.15}] [expr {max($x, $free) + 0.15}] [expr {$yt + 0.15}]
    rect metal4 [expr {$free - 0.25}] [expr {$yt - 0.15}] [expr {$free + 0.25}] [expr {$yt + 0.15}]
    via via4 $free $yt
    via via3 $free $yt
    lassign [dict get $span $net] low high
    dict set span $net [list [expr {min($low, $free)}] [expr {max($high, $free)}]]
    lappend landed [list $net $x $free $y $yt]
}
foreach a $landed {
    lassign $a net xa fa ya ta
    foreach b $landed {
        lassign $b other xb fb yb tb
        if {$net eq $other} {
            continue
        }
        if {$xb > min($xa, $fa) - 0.55 && $xb < max($xa, $fa) + 0.55 && $tb > $ta - 0.5} {
            error "the $net riser turns across the $other riser"
        }
    }
}

foreach entry $order {
    set end -1e9
    foreach net [split $entry /] {
        if {$net eq "-"} {
            continue
        }
        lassign [dict get $span $net] low high
        if {$low < $end + 0.6} {
            error "$net overlaps the net before it on its track"
        }
        set end $high
        set y [dict get $track $net]
        rect metal3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    }
}
foreach net [dict keys $span] {
    if {![dict exists $track $net]} {
        error "no track for $net"
    }
}
foreach item $drops {
    lassign $item net layer x y
    set yt [dict get $track $net]
    rect $layer [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] $y
    via [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $yt
}

# PORTS
set number 0
foreach net {vdd vss inp inn outp outn ib q1 q0 enb} {
    set y [dict get $track $net]
    set x [lindex [dict get $span $net] 0]
    box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c metal3
    select area label
    port make [incr number]
    select clear
}

select top cell
writeall force
gds write limiter2.gds
quit -noprompt
