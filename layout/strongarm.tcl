# ----------------------------------------------------------------------------------------------
# strongarm.tcl: the StrongARM comparator drawn in Magic
# ----------------------------------------------------------------------------------------------
# Rows from the bottom: vss rail, tail, input pair (two rows), latch nfets, latch pfets, reset
# pfets, vdd rail. The latch devices are four unit fingers in the columns A B B A | B A A B (P
# side A on the left), the input pair a cross-coupled quad of two units a device, so every
# matched device has its centroid on the axis and the right half is the left half mirrored
# with P and N swapped. Every net pair changes tracks once, on the axis.

source layout/draw.tcl
begin strongarm

# ---- helpers ---------------------------------------------------------------------------------
# a rectangle on the left and its mirror image on the right
proc mrect {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x0}] $y0 [expr {-$x1}] $y1
}


# Contacts are listed as they are met and painted after all the metal, since metal painted over
# a contact later would replace it. Each is centred on a point snapped first, so rounding never
# shrinks the cut's room.
set vias {}
proc contact {layer x y half} {
    global vias
    lappend vias [list $layer [grid $x] [grid $y] $half]
}
# This script's via1, in place of draw.tcl's, defers its cut. A via1 needs 0.03 um of metal
# beyond it across its whole side, in one direction: along the stripe (v) on a device, along the
# bar (h) on a track.
proc via1 {x y {along v}} {
    contact via1 $x $y 26
    lassign [expr {$along eq "v" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2 {x y} {
    contact via2 $x $y 30
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}
proc mvia1 {x y {along v}} { via1 $x $y $along; via1 [expr {-$x}] $y $along }
proc mvia2 {x y} { via2 $x $y; via2 [expr {-$x}] $y }
proc paint_vias {} {
    global vias
    foreach v $vias {
        lassign $v layer x y half
        box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint $layer
    }
}

# horizontal met1 tracks and vertical met2 runs, centred on a line, both halves
proc mtrack {x0 x1 y half} { mrect metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}] }
proc mrun {x y0 y1} { mrect metal2 [expr {$x - 0.14}] [expr {min($y0, $y1) - 0.17}] [expr {$x + 0.14}] [expr {max($y0, $y1) + 0.17}] }
proc mjog {x0 x1 y} { mrect metal2 [expr {min($x0, $x1) - 0.14}] [expr {$y - 0.14}] [expr {max($x0, $x1) + 0.14}] [expr {$y + 0.14}] }

# A gate pad joined to a track: straight up or down in met1 to the near track, or in li1 under
# the near track to the far one.
proc mstub_m1 {x y_pad y_track} { mrect metal1 [expr {$x - 0.115}] $y_pad [expr {$x + 0.115}] $y_track }
proc mstub_li {x y_pad y_track} {
    mrect locali [expr {$x - 0.085}] $y_pad [expr {$x + 0.085}] $y_track
    mrect metal1 [expr {$x - 0.145}] [expr {$y_track - 0.115}] [expr {$x + 0.145}] [expr {$y_track + 0.115}]
    contact viali $x $y_track 17
    contact viali [expr {-$x}] $y_track 17
}

# Two met1 tracks at lo and hi (half width tie) that swap on the axis: the net on lo at the left
# bridges in met2 to hi at the right, the other steps down in met1 on the axis. Each half of a
# track stops short of the axis by reach; the bridge's vias sit at +-0.5 um.
proc twist {lo hi tie reach} {
    set c 0.5
    rect metal1 -$reach [expr {$lo - $tie}] -$c [expr {$lo + $tie}]
    rect metal1 $c [expr {$hi - $tie}] $reach [expr {$hi + $tie}]
    rect metal1 -$reach [expr {$hi - $tie}] $tie [expr {$hi + $tie}]
    rect metal1 -$tie [expr {$lo - $tie}] $reach [expr {$lo + $tie}]
    rect metal1 -$tie [expr {$lo - $tie}] $tie [expr {$hi + $tie}]
    via1 -$c $lo h
    via1 $c $hi h
    rect metal2 -$c [expr {$lo - 0.14}] 0.14 [expr {$lo + 0.14}]
    rect metal2 -0.14 [expr {$lo - 0.14}] 0.14 [expr {$hi + 0.14}]
    rect metal2 -0.14 [expr {$hi - 0.14}] $c [expr {$hi + 0.14}]
}

# Bounding box of one layer inside a generated cell, in um about the cell's origin.
proc extent {def layer} {
    load $def
    select top cell
    select clear
    select area $layer
    set values [select bbox]
    select clear
    load strongarm
    return [lmap v $values {expr {$v / 200.0}}]
}

# A kit device of one finger with its diffusion centred on (x, y). The generator centres the
# cell on its poly, not its diffusion, when it draws one gate pad, so the offsets are measured.
# Returns the diffusion's edges, the stripe centres and the gate pad's centre line.
proc place {model name w l x y top bottom} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc $top botc $bottom
    set def  [instance list celldef $name]
    set diff [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
    lassign [extent $def $diff] d0 d1 d2 d3
    lassign [extent $def ${diff}c] c0 c1 c2 c3
    lassign [extent $def polycont] p0 p1 p2 p3
    lassign [extent $def *] b0 b1 b2 b3
    set dx [expr {$x - ($d0 + $d2) / 2.0}]
    set dy [expr {$y - ($d1 + $d3) / 2.0}]
    select cell $name
    box values [grid [expr {$b0 + $dx}]] [grid [expr {$b1 + $dy}]] [grid [expr {$b2 + $dx}]] [grid [expr {$b3 + $dy}]]
    set target [box values]
    select cell $name
    move to [lindex $target 0] [lindex $target 1]
    select clear
    return [dict create bottom [expr {$d1 + $dy}] top [expr {$d3 + $dy}] \
        left [expr {$c0 + 0.085 + $dx}] right [expr {$c2 - 0.085 + $dx}] \
        pad [expr {($p1 + $p3) / 2.0 + $dy}] pad_half [expr {($p2 - $p0) / 2.0 + 0.06}]]
}

# Gate pad centre's distance from the diffusion edge, from a throwaway copy of the device.
proc pad_gap {model w l} {
    set d [place $model probe $w $l 0 0 0 1]
    select cell probe
    delete
    select clear
    return [expr {[dict get $d bottom] - [dict get $d pad]}]
}

# ---- sizes from the netlist --------------------------------------------------------------------
# Each latch device is drawn as four parallel units of a quarter of its width, each input device
# and the tail as two halves.
proc unit {name parts} {
    global devices
    set d [dict get $devices $name]
    # The reader gives integers where the netlist writes them (w=3): divide as a real.
    return [list [expr {double([dict get $d w]) / $parts}] [dict get $d l]]
}
lassign [unit xm1  2] pair_w  pair_l
lassign [unit xm3  4] nlat_w  nlat_l
lassign [unit xm5  4] plat_w  plat_l
lassign [unit xmt  2] tail_w  tail_l
lassign [unit xm7  1] rst_w   rst_l
foreach name {xm2 xm4 xm6 xm8 xm9 xm10} twin {xm1 xm3 xm5 xm7 xm7 xm7} {
    if {[dict get $devices $name w] != [dict get $devices $twin w] || [dict get $devices $name l] != [dict get $devices $twin l]} {
        error "strongarm.tcl: $name no longer matches $twin, and the drawing assumes it does"
    }
}

# ---- floor plan --------------------------------------------------------------------------------
# Latch unit k (1 next to the axis) of the left half sits at x = -(k - 1/2) pitch; A units are
# the P side there and the N side in the mirrored right half. Inner stripes (towards the axis)
# carry the sources, outer stripes the drains, so no met2 runs next to the twists on the axis.
set pitch    1.6
set units    {1 A 2 B 3 B 4 A}
set dummy_x  [expr {4.5 * $pitch}]
set rail_in  8.2
set rail_out 8.7
set well_x   9.0
set riser    7.6
set gap      0.2
set tie      0.15
set pad_half 0.115
set step     [expr {2 * $tie + $gap}]
set reach    [expr {4 * $pitch}]

proc centre {k} { global pitch; expr {-($k - 0.5) * $pitch} }
proc outer {k l} { expr {[centre $k] - ($l / 2.0 + 0.145)} }
proc inner {k l} { expr {[centre $k] + ($l / 2.0 + 0.145)} }

# Both halves of one matched row, named by side of the netlist.
proc row {model w l y top bottom p_name n_name} {
    global units
    set row [dict create]
    foreach {k type} $units {
        set x [centre $k]
        lassign [expr {$type eq "A" ? [list $p_name $n_name] : [list $n_name $p_name]}] left right
        dict set row $k [place $model ${left}_l$k $w $l $x $y $top $bottom]
        place $model ${right}_r$k $w $l [expr {-$x}] $y $top $bottom
    }
    return $row
}

# ---- tail and vss rail -------------------------------------------------------------------------
# Two tail halves mirrored under units 1, drains inward to the tail track, gate pads below on
# the clk bar, sources round the pads to the rail.
set vss_top 0.5
set pad_below [pad_gap sky130_fd_pr__nfet_01v8 $tail_w $tail_l]
set tail_y [expr {$vss_top + 0.35 + $pad_below + $tail_w / 2.0}]
set tail_dev [place sky130_fd_pr__nfet_01v8 xmt_l $tail_w $tail_l [centre 1] $tail_y 0 1]
place sky130_fd_pr__nfet_01v8 xmt_r $tail_w $tail_l [expr {-[centre 1]}] $tail_y 0 1
set tail_top [dict get $tail_dev top]
set tail_pad [dict get $tail_dev pad]

rect metal1 -$rail_out 0 $rail_out $vss_top
rect psubdiff [expr {-$rail_out + 0.06}] 0.06 [expr {$rail_out - 0.06}] [expr {$vss_top - 0.06}]
rect psubdiffcont [expr {-$rail_out + 0.18}] 0.12 [expr {$rail_out - 0.18}] [expr {$vss_top - 0.12}]
rect locali [expr {-$rail_out + 0.06}] 0.06 [expr {$rail_out - 0.06}] [expr {$vss_top - 0.06}]
rect viali [expr {-$rail_out + 0.2}] 0.16 [expr {$rail_out - 0.2}] [expr {$vss_top - 0.16}]

set src_x [dict get $tail_dev left]
mrect metal1 [expr {$src_x - 0.6}] [expr {$tail_y - 0.15}] [expr {$src_x + 0.115}] [expr {$tail_y + 0.15}]
mrect metal1 [expr {$src_x - 0.6}] 0 [expr {$src_x - 0.3}] [expr {$tail_y + 0.15}]

# ---- input pair ---------------------------------------------------------------------------------
# Two rows of one unit a side: P (xm1) at the bottom left and top right, N (xm2) at the top left
# and bottom right. The gate pads face each other across a channel, where each input runs in li1
# from its bottom pad to its top pad, inn straight down the axis and inp over it in a met1 step.
# Inner stripes carry the sources, outer stripes the drains.
# Units 1.3 um from the axis: nearer, the bottom row's drain risers meet the latch's source
# risers. A 1.2 um channel: the facing pads couple 0.05 fF a pair there, 0.1 fF at 0.7 um. The
# step's corners 0.4 um either side of the axis, 0.23 um clear of inn's li1.
set quad_x   1.3
set channel  1.2
set step_x   0.4
set tie_in   0.085
set pair_gap [pad_gap sky130_fd_pr__nfet_01v8 $pair_w $pair_l]

set tail_track  [expr {$tail_top + $gap + $tie}]
set pair_bottom [expr {$tail_track + $tie + $gap}]
set pair_low    [expr {$pair_bottom + $pair_w / 2.0}]
set low [place sky130_fd_pr__nfet_01v8 xm1_low $pair_w $pair_l -$quad_x $pair_low 1 0]
place sky130_fd_pr__nfet_01v8 xm2_low $pair_w $pair_l $quad_x $pair_low 1 0
set inp_y     [dict get $low pad]
set inn_y     [expr {$inp_y + $channel}]
set pair_high [expr {$inn_y + $pair_gap + $pair_w / 2.0}]
set high [place sky130_fd_pr__nfet_01v8 xm2_high $pair_w $pair_l -$quad_x $pair_high 0 1]
place sky130_fd_pr__nfet_01v8 xm1_high $pair_w $pair_l $quad_x $pair_high 0 1
set pair_top [dict get $high top]

# Inputs in li1, which joins the generator's gate pads without a contact: in a 1.0 um channel
# li1 jogs coupled inp to inn by 0.26 fF, met1 jogs by 0.32 fF at best.
set mid [expr {($inp_y + $inn_y) / 2.0}]
rect locali -$quad_x [expr {$inn_y - $tie_in}] $tie_in [expr {$inn_y + $tie_in}]
rect locali -$tie_in [expr {$inp_y - $tie_in}] $tie_in [expr {$inn_y + $tie_in}]
rect locali -$tie_in [expr {$inp_y - $tie_in}] $quad_x [expr {$inp_y + $tie_in}]
rect locali -$quad_x [expr {$inp_y - $tie_in}] [expr {-$step_x + $tie_in}] [expr {$inp_y + $tie_in}]
rect locali [expr {$step_x - $tie_in}] [expr {$inn_y - $tie_in}] $quad_x [expr {$inn_y + $tie_in}]

# inp's step: up at the left corner, across the axis, up at the right corner
contact viali -$step_x $inp_y 17
contact viali $step_x $inn_y 17
rect metal1 [expr {-$step_x - 0.115}] [expr {$inp_y - 0.145}] [expr {-$step_x + 0.115}] [expr {$inp_y + 0.145}]
rect metal1 [expr {$step_x - 0.115}] [expr {$inn_y - 0.145}] [expr {$step_x + 0.115}] [expr {$inn_y + 0.145}]
rect metal1 [expr {-$step_x - $tie_in}] $inp_y [expr {-$step_x + $tie_in}] [expr {$mid + $tie_in}]
rect metal1 [expr {-$step_x - $tie_in}] [expr {$mid - $tie_in}] [expr {$step_x + $tie_in}] [expr {$mid + $tie_in}]
rect metal1 [expr {$step_x - $tie_in}] [expr {$mid - $tie_in}] [expr {$step_x + $tie_in}] $inn_y

# Sources down to the tail track. The top row's cross the channel in met3: in met2, beside
# inp's step, they took 0.07 fF more from inp than from inn, in met3 0.03 fF.
set x_source [dict get $low right]
mtrack 0 [expr {$x_source - 0.115}] $tail_track $tie
mrect metal1 [expr {$x_source - 0.115}] $tail_track [expr {$x_source + 0.115}] $pair_bottom
foreach y [list $pair_low $pair_high] {
    mvia1 $x_source $y
    mvia2 $x_source $y
}
mrect metal3 [expr {$x_source - 0.18}] [expr {$pair_low - 0.18}] [expr {$x_source + 0.18}] [expr {$pair_high + 0.18}]
set drain_x [dict get $tail_dev right]
mrect metal1 [expr {$drain_x - 0.115}] $tail_top [expr {$drain_x + 0.115}] $tail_track

# ---- latch nfets ---------------------------------------------------------------------------------
# xn (lo) and xp (hi) tracks above the pair: the top row's drains rise in met1 to the near
# track, the bottom row's in met2 over them to the far one. Each latch unit's source drops in
# met2 to its track, 0.47 um off its column to clear the tracks' bridge on the axis.
set x_drain [dict get $low left]
set xn_y [expr {$pair_top + $gap + $tie}]
set xp_y [expr {$xn_y + $step}]
twist $xn_y $xp_y $tie $reach
mrect metal1 [expr {$x_drain - 0.115}] $pair_top [expr {$x_drain + 0.115}] $xn_y
mvia1 $x_drain $pair_low
mrun $x_drain $pair_low $xp_y
mvia1 $x_drain $xp_y h

# the jogs to the latch clear the xm9 drop's via2 pad on the xp track
set step_y [expr {$xp_y + $tie + 0.4}]
set nlat_y [expr {$step_y + 0.4 + $nlat_w / 2.0}]
set nlat [row sky130_fd_pr__nfet_01v8 $nlat_w $nlat_l $nlat_y 1 0 xm3 xm4]
set nlat_top [dict get $nlat 1 top]
set nlat_pad [dict get $nlat 1 pad]
foreach {k type} $units {
    set x_track [expr {[centre $k] - 0.47}]
    set x_nlat [inner $k $nlat_l]
    set y_track [expr {$type eq "A" ? $xp_y : $xn_y}]
    mvia1 $x_track $y_track h
    mrun $x_track $y_track $step_y
    mjog $x_track $x_nlat $step_y
    mrun $x_nlat $step_y $nlat_y
    mvia1 $x_nlat $nlat_y
}

# Output tracks between the latch rows: outn (lo) and outp (hi) on the left. Latch nfet gates
# reach up, latch pfet gates down, each to its opposite output.
set outn_y [expr {$nlat_pad + $pad_half + $gap + $tie}]
set outp_y [expr {$outn_y + $step}]
twist $outn_y $outp_y $tie $reach

# Latch nfet gates rise in li1 beside the pad, clear of the latch pfet stubs on the centre line,
# and the contact picks the output.
set lead 0.36
foreach {k type} $units {
    set x [expr {[centre $k] + $lead}]
    mrect locali [centre $k] [expr {$nlat_pad - 0.085}] [expr {$x + 0.085}] [expr {$nlat_pad + 0.085}]
    mstub_li $x $nlat_pad [expr {$type eq "A" ? $outn_y : $outp_y}]
}

# ---- latch pfets ---------------------------------------------------------------------------------
set ppad_gap [pad_gap sky130_fd_pr__pfet_01v8 $plat_w $plat_l]
set plat_pad [expr {$outp_y + $tie + $gap + $pad_half}]
set plat_y [expr {$plat_pad + $ppad_gap + $plat_w / 2.0}]
set plat [row sky130_fd_pr__pfet_01v8 $plat_w $plat_l $plat_y 0 1 xm5 xm6]
set plat_top [dict get $plat 1 top]
set plat_bottom [dict get $plat 1 bottom]
# A lone pfet gate pad is widened in met1 to the rule's minimum area.
foreach {k type} $units {
    if {$type eq "A"} {
        mrect metal1 [expr {[centre $k] - 0.21}] [expr {$plat_pad - $pad_half}] [expr {[centre $k] + 0.21}] [expr {$plat_pad + $pad_half}]
        mstub_li [centre $k] $plat_pad $outn_y
    } else {
        mstub_m1 [centre $k] $plat_pad $outp_y
    }
}

# drains: latch nfet to latch pfet on the outer stripes, via1 onto the unit's own output track
foreach {k type} $units {
    set x_nlat [outer $k $nlat_l]
    set x_plat [outer $k $plat_l]
    mvia1 $x_nlat $nlat_y
    mjog $x_nlat $x_plat $nlat_y
    mrun $x_plat $nlat_y $plat_y
    mvia1 $x_plat $plat_y
    mvia1 $x_plat [expr {$type eq "A" ? $outp_y : $outn_y}] h
}

# sources up to the vdd track
set vdd_track [expr {$plat_top + $gap + $tie}]
mtrack 0 $rail_out $vdd_track $tie
foreach {k type} $units {
    set x [inner $k $plat_l]
    mrect metal1 [expr {$x - 0.115}] $plat_top [expr {$x + 0.115}] $vdd_track
}

# ---- reset pfets -----------------------------------------------------------------------------------
# Mirrored pairs: xm7 and xm8 drop in met2 between units 1 and 2 to their output tracks, xm9
# and xm10 in met3 between units 2 and 3 to the xp and xn tracks. Gate pads on the clk bar.
set rpad_gap [pad_gap sky130_fd_pr__pfet_01v8 $rst_w $rst_l]
set rst_stripe [expr {$rst_l / 2.0 + 0.145}]
set clk_high [expr {$vdd_track + $tie + $gap + $pad_half}]
set rst_y [expr {$clk_high + $rpad_gap + $rst_w / 2.0}]
set out_drop [expr {-1.0 * $pitch}]
set x_drop [expr {-2.0 * $pitch - 0.47}]
set xm7 [place sky130_fd_pr__pfet_01v8 xm7 $rst_w $rst_l [expr {$out_drop - $rst_stripe}] $rst_y 0 1]
place sky130_fd_pr__pfet_01v8 xm8 $rst_w $rst_l [expr {-$out_drop + $rst_stripe}] $rst_y 0 1
set xm9 [place sky130_fd_pr__pfet_01v8 xm9 $rst_w $rst_l [expr {$x_drop + $rst_stripe}] $rst_y 0 1]
place sky130_fd_pr__pfet_01v8 xm10 $rst_w $rst_l [expr {-$x_drop - $rst_stripe}] $rst_y 0 1
set rst_top [dict get $xm7 top]
set vdd_low [expr {$rst_top + 0.3}]
set vdd_high [expr {$vdd_low + 0.5}]
mtrack 0 $riser $clk_high $pad_half

# drains
mvia1 $out_drop $rst_y
mrun $out_drop $outp_y $rst_y
mvia1 $out_drop $outp_y h
mvia1 $x_drop $rst_y
mvia2 $x_drop $rst_y
mvia1 $x_drop $xp_y h
mvia2 $x_drop $xp_y
mrect metal3 [expr {$x_drop - 0.18}] [expr {$xp_y - 0.18}] [expr {$x_drop + 0.18}] [expr {$rst_y + 0.18}]

# sources up to the rail
foreach x [list [dict get $xm7 left] [dict get $xm9 right]] {
    mrect metal1 [expr {$x - 0.115}] $rst_top [expr {$x + 0.115}] $vdd_low
}

# ---- clk -----------------------------------------------------------------------------------------
# From the tail pads along met3 under the rows and up outside the dummies to the reset bar.
mvia1 [centre 1] $tail_pad h
mvia2 [centre 1] $tail_pad
rect metal3 [expr {-$riser - 0.18}] [expr {$tail_pad - 0.18}] [expr {$riser + 0.18}] [expr {$tail_pad + 0.18}]
mvia1 -$riser $clk_high h
mvia2 -$riser $clk_high
mrect metal3 [expr {-$riser - 0.18}] [expr {$tail_pad - 0.18}] [expr {-$riser + 0.18}] [expr {$clk_high + 0.18}]

# ---- dummies -------------------------------------------------------------------------------------
# One shorted dummy at each end of every matched row, at the row's column pitch, its gate and
# both stripes tied to the side rail of its well. The pair's dummies join their stripes over
# the gate pad, in the channel, since the xn track runs just above the top row.
proc dummy {model name w l x y top {join far}} {
    global rail_in
    set d [place $model $name $w $l $x $y $top [expr {!$top}]]
    set side [expr {$x > 0 ? 1 : -1}]
    set outer [expr {$side > 0 ? [dict get $d right] : [dict get $d left]}]
    set inner [expr {$side > 0 ? [dict get $d left] : [dict get $d right]}]
    set pad [dict get $d pad]
    if {$join eq "pad"} {
        # gate pad and both stripes in one comb
        set edge [expr {$top ? [dict get $d top] : [dict get $d bottom]}]
        rect metal1 [expr {min($outer, $inner) - 0.115}] [expr {$pad - 0.115}] [expr {max($outer, $inner) + 0.115}] [expr {$pad + 0.115}]
        rect metal1 [expr {$inner - 0.115}] $edge [expr {$inner + 0.115}] $pad
        rect metal1 [expr {$outer - 0.115}] $edge [expr {$outer + 0.115}] $pad
    } else {
        # the stripes meet on the side away from the pad
        set edge [expr {$top ? [dict get $d bottom] : [dict get $d top]}]
        set far [expr {$top ? $edge - 0.4 : $edge + 0.4}]
        set near [expr {$top ? $edge - 0.17 : $edge + 0.17}]
        # gate pad to the outer stripe
        rect metal1 [expr {min($outer, $x) - 0.115}] [expr {$pad - 0.115}] [expr {max($outer, $x) + 0.115}] [expr {$pad + 0.115}]
        rect metal1 [expr {$outer - 0.115}] $edge [expr {$outer + 0.115}] $pad
        # inner stripe to the outer one
        rect metal1 [expr {min($outer, $inner) - 0.115}] $far [expr {max($outer, $inner) + 0.115}] $near
        rect metal1 [expr {$inner - 0.115}] $far [expr {$inner + 0.115}] $edge
        rect metal1 [expr {$outer - 0.115}] $far [expr {$outer + 0.115}] $edge
    }
    # outer stripe to the rail
    set rail [expr {$side * $rail_in}]
    rect metal1 [expr {min($outer, $rail)}] [expr {$y - 0.15}] [expr {max($outer, $rail)}] [expr {$y + 0.15}]
}
foreach side {-1 1} tag {l r} {
    set x [expr {$side * $dummy_x}]
    set x_quad [expr {3 * $side * $quad_x}]
    dummy sky130_fd_pr__nfet_01v8 dummy_low_$tag $pair_w $pair_l $x_quad $pair_low 1 pad
    dummy sky130_fd_pr__nfet_01v8 dummy_high_$tag $pair_w $pair_l $x_quad $pair_high 0 pad
    dummy sky130_fd_pr__nfet_01v8 dummy_nlat_$tag $nlat_w $nlat_l $x $nlat_y 1
    dummy sky130_fd_pr__pfet_01v8 dummy_plat_$tag $plat_w $plat_l $x $plat_y 0
}

# ---- taps and side rails -------------------------------------------------------------------------
# Substrate taps under the vss rails beside the nfet rows; n-well taps under the vdd rails.
set vss_side_top [expr {$nlat_top + 0.1}]
set well_low [expr {$plat_bottom - 0.6}]
set well_high [expr {$vdd_high + 0.3}]
foreach side {-1 1} {
    set a [expr {$side * $rail_in}]
    set b [expr {$side * $rail_out}]
    set x0 [expr {min($a, $b)}]
    set x1 [expr {max($a, $b)}]
    rect metal1 $x0 0 $x1 $vss_side_top
    rect psubdiff [expr {$x0 + 0.05}] 0.06 [expr {$x1 - 0.05}] [expr {$vss_side_top - 0.1}]
    rect psubdiffcont [expr {$x0 + 0.165}] 0.18 [expr {$x1 - 0.165}] [expr {$vss_side_top - 0.22}]
    rect locali [expr {$x0 + 0.05}] 0.06 [expr {$x1 - 0.05}] [expr {$vss_side_top - 0.1}]
    rect viali [expr {$x0 + 0.165}] 0.2 [expr {$x1 - 0.165}] [expr {$vss_side_top - 0.24}]

    rect metal1 $x0 [expr {$well_low + 0.25}] $x1 $vdd_high
    rect nsubdiff [expr {$x0 + 0.05}] [expr {$well_low + 0.25}] [expr {$x1 - 0.05}] [expr {$vdd_high - 0.06}]
    rect nsubdiffcont [expr {$x0 + 0.165}] [expr {$well_low + 0.37}] [expr {$x1 - 0.165}] [expr {$vdd_high - 0.18}]
    rect locali [expr {$x0 + 0.05}] [expr {$well_low + 0.25}] [expr {$x1 - 0.05}] [expr {$vdd_high - 0.06}]
    rect viali [expr {$x0 + 0.165}] [expr {$well_low + 0.39}] [expr {$x1 - 0.165}] [expr {$vdd_high - 0.2}]
}
rect metal1 -$rail_out $vdd_low $rail_out $vdd_high
rect nsubdiff [expr {-$rail_out + 0.06}] [expr {$vdd_low + 0.06}] [expr {$rail_out - 0.06}] [expr {$vdd_high - 0.06}]
rect nsubdiffcont [expr {-$rail_out + 0.18}] [expr {$vdd_low + 0.12}] [expr {$rail_out - 0.18}] [expr {$vdd_high - 0.12}]
rect locali [expr {-$rail_out + 0.06}] [expr {$vdd_low + 0.06}] [expr {$rail_out - 0.06}] [expr {$vdd_high - 0.06}]
rect viali [expr {-$rail_out + 0.2}] [expr {$vdd_low + 0.16}] [expr {$rail_out - 0.2}] [expr {$vdd_high - 0.16}]
rect nwell -$well_x $well_low $well_x $well_high

# ---- ports and inner nets --------------------------------------------------------------------------
# Each on the left half of its track.
set left [expr {[centre 2]}]
tag vss  metal1 -1 0 1 $vss_top
tag vdd  metal1 -1 $vdd_low 1 $vdd_high
tag clk  metal1 -0.5 [expr {$clk_high - 0.1}] 0.5 [expr {$clk_high + 0.1}]
tag tail metal1 -0.2 [expr {$tail_track - 0.1}] 0.2 [expr {$tail_track + 0.1}]
foreach {name y} [list xp $xp_y xn $xn_y outn $outn_y outp $outp_y] {
    tag $name metal1 [expr {$left - 0.2}] [expr {$y - 0.1}] [expr {$left + 0.2}] [expr {$y + 0.1}]
}
# inputs on the met1 of their left gate pads, where their jogs begin
foreach {name y} [list inp $inp_y inn $inn_y] {
    rect metal1 [expr {-$quad_x - 0.2}] [expr {$y - 0.1}] [expr {-$quad_x + 0.2}] [expr {$y + 0.1}]
    tag $name metal1 [expr {-$quad_x - 0.2}] [expr {$y - 0.1}] [expr {-$quad_x + 0.2}] [expr {$y + 0.1}]
}

paint_vias
finish
