# ----------------------------------------------------------------------------------------------
# sr_latch.tcl: the comparator's NAND latch in Magic
# ----------------------------------------------------------------------------------------------
# Every device is one unguarded finger without gate contacts, centred on its own origin; the
# script draws the gate poly and its contact. Sizes come from the netlist.

source layout/draw.tcl
begin sr_latch

# ---- helpers ---------------------------------------------------------------------------------

# gate poly from the n finger to the p finger, with a contact and met1 pad at y
proc gate {x y} {
    global ntop pbottom gate_length
    set half [expr {$gate_length / 2.0}]
    rect poly [expr {$x - $half}] [expr {$ntop + 0.05}] [expr {$x + $half}] [expr {$pbottom - 0.05}]
    square poly $x $y 0.165
    square li $x $y 0.165
    square pc $x $y 0.085
    square mcon $x $y 0.085
    square metal1 $x $y 0.145
}

# ---- floor plan ------------------------------------------------------------------------------
# One row: vss rail, n fingers hanging from a common top edge, the gate channel, p fingers
# standing on a common bottom edge, vdd rail. The left half (s) is drawn at x < 0 and mirrored
# about x = 0 for the right half (r), so both inputs see the same wiring.
set gate_length 0
dict for {name device} $devices { set gate_length [expr {max($gate_length, [dict get $device l])}] }

set nwidth 0
set pwidth 0
dict for {name device} $devices {
    if {[string match *nfet* [dict get $device model]]} {
        set nwidth [expr {max($nwidth, [dict get $device w])}]
    } else {
        set pwidth [expr {max($pwidth, [dict get $device w])}]
    }
}

set stripe    [expr {$gate_length / 2.0 + [dict get $sky130::ruleset gate_to_diffcont]}]
set pitch     1.4
set rail      0.24
set ntop      [expr {$rail + 0.4 + $nwidth}]
set track_b   [expr {$ntop + 0.45}]
set track_a   [expr {$ntop + 0.95}]
set pbottom   [expr {$ntop + 1.4}]
set vdd_y     [expr {$pbottom + $pwidth + 0.4 + $rail}]
set nvia      [expr {$ntop - 0.21}]
set pvia      [expr {$pbottom + 0.21}]
set edge      [expr {3.5 * $pitch + 0.7}]

# column centres, counted outward from the axis
set nand_b [expr {0.5 * $pitch}]
set nand_a [expr {1.5 * $pitch}]
set buf2   [expr {2.5 * $pitch}]
set buf1   [expr {3.5 * $pitch}]

proc nfet {name x} { global ntop; finger $name $x [expr {$ntop - [width $name] / 2.0}] }
proc pfet {name x} { global pbottom; finger $name $x [expr {$pbottom + [width $name] / 2.0}] }

# source stripe of a finger at x to its rail
proc to_vss {x} { global ntop; rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $ntop }
proc to_vdd {x} { global pbottom vdd_y; rect metal1 [expr {$x - 0.115}] $pbottom [expr {$x + 0.115}] $vdd_y }

# an input buffer's inverter at x, its sources on the stripe away from the axis (s), gate on track a
proc inverter {s x pname nname} {
    global stripe track_a
    pfet $pname $x
    nfet $nname $x
    gate $x $track_a
    to_vdd [expr {$x + $s * $stripe}]
    to_vss [expr {$x + $s * $stripe}]
}

# ---- one half, mirrored by s = -1 (set side) or +1 (reset side) ------------------------------
proc half {s input out bs1p bs1n bs2p bs2n pa nb pb na} {
    global stripe pitch edge nvia pvia track_a nand_a nand_b buf1 buf2

    # input inverter outermost, so the input pin is at the edge
    set x [expr {$s * $buf1}]
    inverter $s $x $bs1p $bs1n
    pin $input metal1 [expr {$s * $edge}] [expr {$track_a - 0.145}] $x [expr {$track_a + 0.145}]

    # second inverter, drains of both stages toward the axis
    inverter $s [expr {$s * $buf2}] $bs2p $bs2n

    # NAND next to the axis, so the cross-coupled wires are the shortest: input a (buffered
    # set or reset) outside, input b (the other output) inside
    set xa [expr {$s * $nand_a}]
    set xb [expr {$s * $nand_b}]
    pfet $pa $xa
    nfet $nb $xa
    gate $xa $track_a
    to_vdd [expr {$xa + $s * $stripe}]
    to_vss [expr {$xa + $s * $stripe}]
    pfet $pb $xb
    nfet $na $xb
    gate $xb $track_a
    to_vdd [expr {$xb + $s * $stripe}]

    # inverter outputs: p and n drains joined on met2, then met1 to the next gate
    foreach x [list [expr {$s * $buf1}] [expr {$s * $buf2}]] {
        set drain [expr {$x - $s * $stripe}]
        set hop   [expr {$x - $s * 0.6}]
        via1 $drain $pvia
        via1 $drain $nvia
        rect metal2 [expr {$drain - 0.16}] $nvia [expr {$drain + 0.16}] $pvia
        via1 $hop $track_a
        rect metal2 $drain [expr {$track_a - 0.16}] $hop [expr {$track_a + 0.16}]
        rect metal1 $hop [expr {$track_a - 0.145}] [expr {$x - $s * $pitch}] [expr {$track_a + 0.145}]
    }

    # series pulldown's middle node on met1 between the two n fingers
    rect metal1 [expr {$xa - $s * $stripe}] [expr {$nvia - 0.115}] [expr {$xb + $s * $stripe}] [expr {$nvia + 0.115}]

    # output: both p drains and the upper n drain on one met2 stripe
    set drain_a [expr {$xa - $s * $stripe}]
    set drain_b [expr {$xb - $s * $stripe}]
    via1 $drain_a $pvia
    via1 $drain_b $pvia
    via1 $drain_b $nvia
    rect metal2 $drain_a [expr {$pvia - 0.16}] $drain_b [expr {$pvia + 0.16}]
    rect metal2 [expr {$drain_b - 0.16}] $nvia [expr {$drain_b + 0.16}] $pvia
    pin $out metal2 [expr {$drain_b - 0.16}] $nvia [expr {$drain_b + 0.16}] $pvia
}

half -1 s_b q  xbs1p xbs1n xbs2p xbs2n xp1a xn1b xp1b xn1a
half  1 r_b qb xbr1p xbr1n xbr2p xbr2n xp2a xn2b xp2b xn2a

# ---- cross-coupling ----------------------------------------------------------------------------
# The one asymmetric wire pair: q crosses to the right gate on the upper track, qb to the left
# gate on the lower track with a jog up to the pad.
set q_x  [expr {-$nand_b + $stripe}]
set qb_x [expr {$nand_b - $stripe}]
via1 -0.2 $track_a
rect metal2 $q_x [expr {$track_a - 0.16}] -0.2 [expr {$track_a + 0.16}]
rect metal1 -0.2 [expr {$track_a - 0.145}] $nand_b [expr {$track_a + 0.145}]
via1 0.2 $track_b
rect metal2 $qb_x [expr {$track_b - 0.16}] 0.2 [expr {$track_b + 0.16}]
rect metal1 0.2 [expr {$track_b - 0.145}] [expr {-$nand_b}] [expr {$track_b + 0.145}]
rect metal1 [expr {-$nand_b - 0.145}] $track_b [expr {-$nand_b + 0.145}] $track_a

# ---- rails, taps and well ----------------------------------------------------------------------
# Full-width substrate and well taps under the rails: the block has no other tie.
set left  [expr {-$edge}]
set right $edge
tap_rail psd psc $left $right 0 $rail
pin vss metal1 $left [expr {-$rail}] $right $rail
rect nwell $left [expr {$pbottom - 0.31}] $right [expr {$vdd_y + 0.45}]
tap_rail nsd nsc $left $right $vdd_y $rail
pin vdd metal1 $left [expr {$vdd_y - $rail}] $right [expr {$vdd_y + $rail}]

# ---- output ------------------------------------------------------------------------------------
finish
