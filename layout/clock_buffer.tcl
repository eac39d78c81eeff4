# ----------------------------------------------------------------------------------------------
# clock_buffer.tcl: strobe and switch gate drivers in Magic
# ----------------------------------------------------------------------------------------------
# Every device is one unguarded finger without gate contacts, centred on its own origin; the
# script draws the gate poly and its contact. Sizes come from the netlist.

source layout/draw.tcl
begin clock_buffer

# ---- helpers ---------------------------------------------------------------------------------
proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

# ---- rows --------------------------------------------------------------------------------------
# A row, from its vss rail outward: n fingers hanging from a common edge, the gate channel with
# tracks a and b, p fingers standing on a common edge, vdd rail. Offsets are taken along dir
# from the vss rail's centre line at base.
set gate_length 0
dict for {name device} $devices { set gate_length [expr {max($gate_length, [dict get $device l])}] }
set stripe [expr {$gate_length / 2.0 + [dict get $sky130::ruleset gate_to_diffcont]}]
set pitch  1.4
set rail   0.24

proc row {base dir nfets pfets} {
    set nwidth 0
    foreach name $nfets { set nwidth [expr {max($nwidth, [width $name])}] }
    set pwidth 0
    foreach name $pfets { set pwidth [expr {max($pwidth, [width $name])}] }
    set ntop [expr {0.64 + $nwidth}]
    set pbottom [expr {$ntop + 1.4}]
    return [dict create base $base dir $dir ntop $ntop pbottom $pbottom \
        track_a [expr {$ntop + 0.95}] track_b [expr {$ntop + 0.45}] \
        nvia [expr {$ntop - 0.21}] pvia [expr {$pbottom + 0.21}] vdd [expr {$pbottom + $pwidth + 0.64}]]
}

# y of a named level of a row, or of an offset along it
proc at {row level} {
    if {[string is double $level]} { set offset $level } else { set offset [dict get $row $level] }
    return [expr {[dict get $row base] + [dict get $row dir] * $offset}]
}

# one column: p over n with a shared gate pad on a track; o = +1 puts the drains on the right
proc column {row x o pname nname track} {
    global stripe gate_length
    finger $pname $x [at $row [expr {[dict get $row pbottom] + [width $pname] / 2.0}]]
    finger $nname $x [at $row [expr {[dict get $row ntop] - [width $nname] / 2.0}]]
    set half [expr {$gate_length / 2.0}]
    rect poly [expr {$x - $half}] [at $row [expr {[dict get $row ntop] + 0.05}]] \
        [expr {$x + $half}] [at $row [expr {[dict get $row pbottom] - 0.05}]]
    set y [at $row $track]
    square poly $x $y 0.165
    square li $x $y 0.165
    square pc $x $y 0.085
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

# a source stripe to its rail
proc to_vss {row x} { rect metal1 [expr {$x - 0.115}] [at $row 0] [expr {$x + 0.115}] [at $row ntop] }
proc to_vdd {row x} { rect metal1 [expr {$x - 0.115}] [at $row pbottom] [expr {$x + 0.115}] [at $row vdd] }

# inverter output: p and n drains joined on met2
proc drains {row x} {
    via1 $x [at $row pvia]
    via1 $x [at $row nvia]
    rect metal2 [expr {$x - 0.16}] [at $row nvia] [expr {$x + 0.16}] [at $row pvia]
}

# drain at x to the gate pad at x_gate on a track, through a via1 0.6 um past the source column
proc hop {row x hop x_gate track} {
    set y [at $row $track]
    via1 $hop $y
    rect metal2 $x [expr {$y - 0.16}] $hop [expr {$y + 0.16}]
    rect metal1 $hop [expr {$y - 0.145}] $x_gate [expr {$y + 0.145}]
}

# ---- strobe row ------------------------------------------------------------------------------
# Drains face left, so the clock enters on the right and the NOR's sample input sits at the left
# edge, under the sample row's input.
set strobe_row [row 0 1 {xs1n xs2n xs2m} {xs1p xs2p xs2a}]
set clock_x [expr {2 * $pitch}]
set nor_x   [expr {1 * $pitch}]
set hold_x  0.0

# clock inverter, then the NOR: cb_c1's pair (nor_x) and sample's pair (hold_x)
column $strobe_row $clock_x -1 xs1p xs1n track_a
column $strobe_row $nor_x   -1 xs2p xs2n track_a
column $strobe_row $hold_x  -1 xs2a xs2m track_a
to_vdd $strobe_row [expr {$clock_x + $stripe}]
to_vss $strobe_row [expr {$clock_x + $stripe}]
to_vss $strobe_row [expr {$nor_x - $stripe}]
to_vdd $strobe_row [expr {$hold_x - $stripe}]
to_vss $strobe_row [expr {$hold_x - $stripe}]

drains $strobe_row [expr {$clock_x - $stripe}]
hop $strobe_row [expr {$clock_x - $stripe}] [expr {$clock_x - 0.6}] $nor_x track_a

# series pull-up's middle node (cb_m) on met1; strobe on met2 from both pull-downs
rect metal1 [expr {$hold_x + $stripe}] [expr {[at $strobe_row pvia] - 0.115}] \
    [expr {$nor_x - $stripe}] [expr {[at $strobe_row pvia] + 0.115}]
set strobe_x [expr {$nor_x + $stripe}]
drains $strobe_row $strobe_x
via1 [expr {$hold_x + $stripe}] [at $strobe_row nvia]
rect metal2 [expr {$hold_x + $stripe}] [expr {[at $strobe_row nvia] - 0.16}] \
    $strobe_x [expr {[at $strobe_row nvia] + 0.16}]

# ---- sample row ------------------------------------------------------------------------------
# Flipped onto the strobe row's vdd rail, drains facing right. cb_s1 fans out to en's stage on
# track a and, past it, to the en_b delay stage on track b.
set vdd_y [at $strobe_row vdd]
set sample_row [row 0 -1 {xe1n xe2n xe3n xe4n} {xe1p xe2p xe3p xe4p}]
set sample_row [row [expr {$vdd_y + [dict get $sample_row vdd]}] -1 {xe1n xe2n xe3n xe4n} {xe1p xe2p xe3p xe4p}]
set input_x [expr {0 * $pitch}]
set en_x    [expr {1 * $pitch}]
set delay_x [expr {2 * $pitch}]
set en_b_x  [expr {3 * $pitch}]

column $sample_row $input_x 1 xe1p xe1n track_a
column $sample_row $en_x    1 xe3p xe3n track_a
column $sample_row $delay_x 1 xe2p xe2n track_b
column $sample_row $en_b_x  1 xe4p xe4n track_a
foreach x [list $input_x $en_x $delay_x $en_b_x] {
    to_vdd $sample_row [expr {$x - $stripe}]
    to_vss $sample_row [expr {$x - $stripe}]
    drains $sample_row [expr {$x + $stripe}]
}
hop $sample_row [expr {$input_x + $stripe}] [expr {$input_x + 0.6}] $en_x    track_a
hop $sample_row [expr {$input_x + $stripe}] [expr {$input_x + 0.6}] $delay_x track_b
hop $sample_row [expr {$delay_x + $stripe}] [expr {$delay_x + 0.6}] $en_b_x  track_a

# ---- ports -----------------------------------------------------------------------------------
set left  [expr {-$pitch + 0.2}]
set right [expr {3 * $pitch + 1.2}]
set top   [at $sample_row -1.6]

# sample: one met2 line at the left edge to both sample gates
set sample_x [expr {$left + 0.4}]
foreach {row x} [list $strobe_row $hold_x $sample_row $input_x] {
    set y [at $row track_a]
    via1 $sample_x $y
    rect metal1 $sample_x [expr {$y - 0.145}] $x [expr {$y + 0.145}]
}
pin sample metal2 [expr {$sample_x - 0.16}] [at $strobe_row track_a] [expr {$sample_x + 0.16}] [at $sample_row track_a]

set y [at $strobe_row track_a]
pin clk metal1 $clock_x [expr {$y - 0.145}] $right [expr {$y + 0.145}]
pin strobe metal2 [expr {$strobe_x - 0.16}] [at $strobe_row nvia] [expr {$strobe_x + 0.16}] [at $strobe_row pvia]

# en and en_b: met3 across the whole width above the sample row, for the switches on both sides
set en_b_y [at $sample_row -0.75]
set en_y   [at $sample_row -1.5]
foreach {name x y} [list en_b [expr {$en_b_x + $stripe}] $en_b_y en [expr {$en_x + $stripe}] $en_y] {
    rect metal2 [expr {$x - 0.16}] [at $sample_row nvia] [expr {$x + 0.16}] $y
    via2 $x $y
    pin $name metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# ---- rails, taps and well ----------------------------------------------------------------------
# Full-width substrate and well taps under the rails: the block has no other tie. The two vss
# rails are joined on met2 at the right edge.
foreach {row rail_level} [list $strobe_row 0 $sample_row 0] {
    tap_rail psd psc $left $right [at $row $rail_level] $rail
}
set tie_x [expr {$right - 0.4}]
via1 $tie_x 0
via1 $tie_x [at $sample_row 0]
rect metal2 [expr {$tie_x - 0.16}] 0 [expr {$tie_x + 0.16}] [at $sample_row 0]
pin vss metal1 $left [expr {-$rail}] $right $rail

rect nwell $left [expr {[at $strobe_row pbottom] - 0.31}] $right [expr {[at $sample_row pbottom] + 0.31}]
tap_rail nsd nsc $left $right $vdd_y $rail
pin vdd metal1 $left [expr {$vdd_y - $rail}] $right [expr {$vdd_y + $rail}]

# ---- output ------------------------------------------------------------------------------------
finish
