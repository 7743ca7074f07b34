#------------------------------------------------------------------
# pa_stage.tcl  Magic layout of the class-E switch and bank
#------------------------------------------------------------------

#------------------------------------------------------------------
# sizes, as in spice/pa_stage.spice (um)
#------------------------------------------------------------------
set lv_width      2000.0              ;# switch, sg13_lv_nmos
set lv_fingers    400
set lv_length     0.13
set lv_calls      4                   ;# generator calls side by side
set hv_width      1000.0              ;# cascode, sg13_hv_nmos
set hv_fingers    30
set hv_length     0.45
set mid_cap       31.0                ;# side of the mid-node MIM
set shunt_cap     7.68                ;# side of the fixed shunt at sw
set unit_cap      11.53               ;# side of a series unit
set drain_cap     8.93                ;# side of a drain shunt unit
set bit_units     {1 2 4 8}           ;# units of bits 0 to 3
set bit_width     {80 160 320 640}    ;# bit switches, sg13_hv_nmos
set bit_fingers   {7 14 28 56}
set bit_length    0.45

set out_file      build/layout/pa_stage.gds

#------------------------------------------------------------------
# drawing helpers
#------------------------------------------------------------------
units microns
snap internal
load pa_stage -force

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Metals lo to hi over the rectangle, with the vias between them inset.
# The top vias get 0.5 um inset because TopVia2 is a 0.9 um cut.
proc stack {x0 y0 x1 y1 lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        rect metal$m $x0 $y0 $x1 $y1
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set inset [expr {$m >= 5 ? 0.5 : 0.3}]
        rect via$m [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent $x $y
}

# Substrate tie: diffusion, its contacts inset 0.1 um, and Metal1 over it
proc tie {diff x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    rect ${diff}cont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Generated cells are cached by their parameters.
proc gen {device args} {
    global gen_cache
    set key [list $device {*}$args]
    if {![info exists gen_cache($key)]} {
        set gen_cache($key) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $gen_cache($key)
}

proc cap {side} {
    return [gen cap_cmim w $side l $side doports 0]
}

#------------------------------------------------------------------
# interleaved transistor row
#------------------------------------------------------------------
# One row of calls side by side, fingers of width w centred on yc,
# starting at x0. Drain strips reach out on the side given by dir (+1 up,
# -1 down) and source strips on the other; a substrate tap sits between the
# sources and their bar when tap is set. The gates are joined by M1
# bars at both ends and a spine at the left. Returns the strip span,
# where the drain and source bars must start, and the spine.
proc fet_row {device l w nf calls x0 yc dir tap} {
    set pitch [fet_pitch $device $l]
    set per   [expr {$nf / $calls}]
    set gap   2.0
    set step  [expr {$per * $pitch + $gap}]
    set half  [expr {$w / 2.0}]
    set cell  [gen $device w $w l $l nf $per guard 0 topc 1 botc 1 \
                   conn_gates 1 viagate 0 doports 0]

    for {set c 0} {$c < $calls} {incr c} {
        set first [expr {$x0 + $c * $step}]
        place $cell [expr {$first + $per * $pitch / 2.0}] $yc
        for {set i 0} {$i <= $per} {incr i} {
            set x [expr {$first + $i * $pitch}]
            set side [expr {$i % 2 == 0 ? $dir : -$dir}]
            set reach [expr {$side == $dir ? 0.8 : ($tap ? 2.0 : 0.8)}]
            set end [expr {$yc + $side * ($half + $reach)}]
            rect metal2 [expr {$x - 0.1}] [expr {min($yc, $end)}] \
                [expr {$x + 0.1}] [expr {max($yc, $end)}]
        }
    }
    set last [expr {$x0 + ($calls - 1) * $step + $per * $pitch}]

    # gate bars and spine
    set spine [expr {$x0 - 0.9}]
    foreach side {1 -1} {
        set y0 [expr {$yc + $side * ($half + 0.14)}]
        set y1 [expr {$yc + $side * ($half + 0.30)}]
        rect metal1 $spine [expr {min($y0, $y1)}] $last [expr {max($y0, $y1)}]
    }
    rect metal1 $spine [expr {$yc - $half - 0.30}] [expr {$spine + 0.3}] [expr {$yc + $half + 0.30}]

    # substrate tap under the source strips
    if {$tap} {
        set diff [expr {[string match sg13_hv* $device] ? "hvpsubdiff" : "psubdiff"}]
        set t0 [expr {$yc - $dir * ($half + 0.7)}]
        set t1 [expr {$yc - $dir * ($half + 1.3)}]
        set ty0 [expr {min($t0, $t1)}]
        set ty1 [expr {max($t0, $t1)}]
        tie $diff [expr {$x0 - 0.2}] $ty0 [expr {$last + 0.2}] $ty1
        for {set c 0} {$c < $calls} {incr c} {
            set first [expr {$x0 + $c * $step}]
            for {set i 1} {$i <= $per} {incr i 2} {
                set x [expr {$first + $i * $pitch}]
                rect via1 [expr {$x - 0.13}] [expr {$ty0 + 0.1}] [expr {$x + 0.13}] [expr {$ty1 - 0.1}]
            }
        }
    }

    set drain_edge [expr {$yc + $dir * ($half + 0.8)}]
    set source_edge [expr {$yc - $dir * ($half + ($tap ? 2.0 : 0.8))}]
    return [list [expr {$x0 - 0.1}] [expr {$last + 0.1}] $drain_edge $source_edge $spine]
}

# Finger pitch, from the widths of one- and two-finger cells
proc fet_pitch {device l} {
    set one [gen $device w 1 l $l nf 1 guard 0 topc 1 botc 1 conn_gates 1 viagate 0 doports 0]
    set two [gen $device w 1 l $l nf 2 guard 0 topc 1 botc 1 conn_gates 1 viagate 0 doports 0]
    set widths {}
    foreach cell [list $one $two] {
        load $cell
        select top cell
        set bbox [box values]
        lappend widths [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    }
    load pa_stage
    return [expr {round(([lindex $widths 1] - [lindex $widths 0]) / 0.005) * 0.005}]
}

proc fet_span {device l nf calls} {
    return [expr {$nf * [fet_pitch $device $l] + ($calls - 1) * 2.0}]
}

#------------------------------------------------------------------
# floorplan
#------------------------------------------------------------------
set unit_plate  [expr {$unit_cap / 2.0 + 0.6}]    ;# half side of a unit's M5 plate
set unit_top    [expr {$unit_cap / 2.0 - 0.2}]    ;# half side of its top contact
set drain_plate [expr {$drain_cap / 2.0 + 0.6}]
set pitch       [expr {2 * max($unit_plate, $drain_plate) + 1.4}]
set units       [expr {[tcl::mathop::+ {*}$bit_units]}]
set columns     [expr {$units + 2}]
set rail        6.0
set array_x0    [expr {$rail + 4.0}]
set width       [expr {2 * $array_x0 + $columns * $pitch}]
set center      [expr {$width / 2.0}]

if {$lv_fingers % $lv_calls != 0} {
    error "lv_calls must divide lv_fingers"
}
set lv_finger   [format %.2f [expr {$lv_width / $lv_fingers}]]
set hv_finger   [format %.2f [expr {$hv_width / $hv_fingers}]]
set bit_finger  0.0
foreach w $bit_width nf $bit_fingers {
    set bit_finger [expr {max($bit_finger, double($w) / $nf)}]
}

# Different nets keep TopMetal1 1.64 um and Metal5 1.0 um apart
set lv_y        [expr {$lv_finger / 2.0 + 7.0}]
set mid_y0      [expr {$lv_y + $lv_finger / 2.0 + 0.8}]
set mid_y1      [expr {$mid_y0 + 4.0}]
set hv_y        [expr {$mid_y1 + 0.8 + $hv_finger / 2.0}]
set sw_y0       [expr {$hv_y + $hv_finger / 2.0 + 0.8}]
set sw_y1       [expr {$sw_y0 + 6.0}]
set unit_y      [expr {$sw_y1 + 0.5 + $unit_plate}]
set via_y0      [expr {$unit_y + $unit_top + 1.7}]
set via_y1      [expr {$unit_y + $unit_plate + 2.6}]
set drain_y     [expr {$via_y1 + 1.0 + $drain_plate}]
set strap_y0    [expr {$drain_y + $drain_plate - 0.2}]
set strap_y1    [expr {$strap_y0 + 3.0}]
set bank_y0     [expr {$strap_y1 + 1.0}]
set bank_y1     [expr {$bank_y0 + 3.0}]
set bit_y       [expr {$bank_y1 + 0.8 + $bit_finger / 2.0}]
set top_y0      [expr {$bit_y + $bit_finger / 2.0 + 2.0}]
set top_y1      [expr {$top_y0 + 3.0}]

#------------------------------------------------------------------
# switch, sg13_lv_nmos
#------------------------------------------------------------------
set lv_x0 [expr {$center - [fet_span sg13_lv_nmos $lv_length $lv_fingers $lv_calls] / 2.0}]
lassign [fet_row sg13_lv_nmos $lv_length $lv_finger $lv_fingers $lv_calls \
             $lv_x0 $lv_y 1 1] lv_left lv_right lv_drain lv_source lv_spine
stack $lv_left [expr {$lv_source - 3.0}] $lv_right $lv_source 2 7
rect metal7 0 0 $width $lv_source
pin gate metal1 $lv_spine [expr {$lv_y - 0.5}] [expr {$lv_spine + 0.3}] [expr {$lv_y + 0.5}]

#------------------------------------------------------------------
# cascode, sg13_hv_nmos
#------------------------------------------------------------------
set hv_x0 [expr {$center - [fet_span sg13_hv_nmos $hv_length $hv_fingers 1] / 2.0}]
lassign [fet_row sg13_hv_nmos $hv_length $hv_finger $hv_fingers 1 \
             $hv_x0 $hv_y 1 0] hv_left hv_right hv_drain hv_source hv_spine
stack $hv_left $sw_y0 $hv_right [expr {$sw_y0 + 3.0}] 2 6
pin vcasc metal1 $hv_spine [expr {$hv_y - 0.5}] [expr {$hv_spine + 0.3}] [expr {$hv_y + 0.5}]

#------------------------------------------------------------------
# mid node and its capacitor
#------------------------------------------------------------------
set mid_x [expr {$hv_spine - 4.5}]
set cm_half [expr {$mid_cap / 2.0 + 0.6}]
set cm_x [expr {$mid_x - 1.0 - $cm_half}]
set cm_y [expr {$sw_y0 - 1.94 - ($mid_cap / 2.0 - 0.2)}]      ;# top plate clear of the sw bus
stack [expr {min($lv_left, $mid_x)}] $mid_y0 $lv_right $mid_y1 2 4
stack $mid_x $mid_y0 [expr {$mid_x + 3.0}] [expr {$cm_y + 2.0}] 2 6
place [cap $mid_cap] $cm_x $cm_y
rect metal6 $cm_x [expr {$cm_y - 2.0}] [expr {$mid_x + 3.0}] [expr {$cm_y + 2.0}]
rect metal5 0 [expr {$cm_y - 1.5}] $cm_x [expr {$cm_y + 1.5}]
stack 0 [expr {$cm_y - 1.5}] $rail [expr {$cm_y + 1.5}] 5 7

#------------------------------------------------------------------
# substrate ties of the cascode
#------------------------------------------------------------------
# Substrate ties at both ends of the cascode row, its sources being the
# mid node and not vss: with the row 25 um wide, no part of its active lies
# more than 14 um from a tie (the kit's latch-up rule allows 20 um). Each
# tie reaches vss on TopMetal2; the left one climbs above the mid plate's
# TopMetal1, the right one below the fixed shunt.
set tap_y0 [expr {$hv_y - $hv_finger / 2.0}]
set tap_y1 [expr {$hv_y + $hv_finger / 2.0}]
set left_y [expr {$cm_y + 3.9}]
tie hvpsubdiff [expr {$hv_left - 1.9}] $tap_y0 [expr {$hv_left - 1.3}] $tap_y1
stack [expr {$hv_left - 3.3}] $left_y [expr {$hv_left - 1.3}] [expr {$left_y + 2.4}] 1 7
rect metal7 0 $left_y [expr {$hv_left - 1.3}] [expr {$left_y + 2.4}]
set right_y [expr {$hv_y - 2.4}]
tie hvpsubdiff [expr {$hv_right + 1.3}] $tap_y0 [expr {$hv_right + 1.9}] $tap_y1
stack [expr {$hv_right + 1.3}] $right_y [expr {$hv_right + 3.3}] [expr {$right_y + 2.4}] 1 7
rect metal7 [expr {$hv_right + 1.3}] $right_y $width [expr {$right_y + 2.4}]

#------------------------------------------------------------------
# fixed shunt at sw
#------------------------------------------------------------------
set sh_half [expr {$shunt_cap / 2.0 + 0.6}]
set sh_x [expr {$hv_right + 3.0 + $sh_half}]
set sh_y [expr {$sw_y0 - 0.5 - $sh_half}]
place [cap $shunt_cap] $sh_x $sh_y
rect metal6 [expr {$sh_x - $shunt_cap / 2.0 + 0.2}] $sh_y [expr {$sh_x + $shunt_cap / 2.0 - 0.2}] $sw_y1
rect metal5 $sh_x [expr {$sh_y - 1.5}] $width [expr {$sh_y + 1.5}]
stack [expr {$width - $rail}] [expr {$sh_y - 1.5}] $width [expr {$sh_y + 1.5}] 5 7

#------------------------------------------------------------------
# bank: one row of series units over one row of drain shunts
#------------------------------------------------------------------
# Columns by bit, from the left, with a dummy column at each end
set owner {dummy}
foreach bit {3 2 1 0} {
    for {set k 0} {$k < [lindex $bit_units $bit]} {incr k} {
        lappend owner $bit
    }
}
lappend owner dummy

for {set k 0} {$k < $columns} {incr k} {
    set x [expr {$array_x0 + ($k + 0.5) * $pitch}]
    place [cap $unit_cap] $x $unit_y
    place [cap $drain_cap] $x $drain_y

    # bottom plate of the unit up to the top plate of the shunt
    rect metal5 [expr {$x - 1.5}] $unit_y [expr {$x + 1.5}] $via_y1
    rect via5 [expr {$x - 1.0}] [expr {$via_y0 + 0.4}] [expr {$x + 1.0}] [expr {$via_y1 - 0.4}]
    rect metal6 [expr {$x - 1.5}] $via_y0 [expr {$x + 1.5}] $drain_y

    if {[lindex $owner $k] eq "dummy"} {
        # Dummies have every plate on vss, so LVS drops them as shorted
        rect metal6 [expr {$x - 1.5}] $unit_y [expr {$x + 1.5}] $via_y0
        rect metal6 [expr {$x - 1.5}] $drain_y [expr {$x + 1.5}] $strap_y1
        rect via5 [expr {$x - 1.0}] [expr {$strap_y0 + 0.5}] [expr {$x + 1.0}] [expr {$strap_y1 - 0.5}]
    } else {
        rect metal6 [expr {$x - $unit_top}] $sw_y1 [expr {$x + $unit_top}] $unit_y
        rect metal6 [expr {$x - 1.5}] $drain_y [expr {$x + 1.5}] $bank_y1
    }
}

# sw bus over the live columns
set bus_x0 [expr {$array_x0 + $pitch}]
set bus_x1 [expr {$array_x0 + ($columns - 1) * $pitch}]
rect metal6 $bus_x0 $sw_y0 $bus_x1 $sw_y1
pin sw metal6 [expr {$center - 1.0}] $sw_y0 [expr {$center + 1.0}] $sw_y1

# vss strap under the shunt plates, to both rails
rect metal5 0 $strap_y0 $width $strap_y1
stack 0 $strap_y0 $rail $strap_y1 5 7
stack [expr {$width - $rail}] $strap_y0 $width $strap_y1 5 7

#------------------------------------------------------------------
# bit switches, sg13_hv_nmos, over their own columns
#------------------------------------------------------------------
set k 1
foreach bit {3 2 1 0} {
    set n [lindex $bit_units $bit]
    set left  [expr {$array_x0 + $k * $pitch + 1.0}]
    set right [expr {$array_x0 + ($k + $n) * $pitch - 1.0}]
    stack $left $bank_y0 $right $bank_y1 2 6

    set fingers [lindex $bit_fingers $bit]
    set finger [format %.2f [expr {double([lindex $bit_width $bit]) / $fingers}]]
    set y [expr {$bank_y1 + 0.8 + $finger / 2.0}]
    set x0 [expr {($left + $right) / 2.0 - [fet_span sg13_hv_nmos $bit_length $fingers 1] / 2.0}]
    lassign [fet_row sg13_hv_nmos $bit_length $finger $fingers 1 \
                 $x0 $y -1 1] sleft sright sdrain ssource sspine
    stack $sleft $ssource $sright $top_y1 2 7
    pin g$bit metal1 $sspine [expr {$y - 0.5}] [expr {$sspine + 0.3}] [expr {$y + 0.5}]
    incr k $n
}

#------------------------------------------------------------------
# vss rails and straps on TopMetal2
#------------------------------------------------------------------
rect metal7 0 $top_y0 $width $top_y1
rect metal7 0 0 $rail $top_y1
rect metal7 [expr {$width - $rail}] 0 $width $top_y1
pin vss metal7 0 0 $rail $rail

#------------------------------------------------------------------
# write
#------------------------------------------------------------------
select top cell
puts "pa_stage: [box width] x [box height] um"
file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
