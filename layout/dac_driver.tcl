# ----------------------------------------------------------------------------------------------
# dac_driver.tcl: one CDAC side's seven plate drivers in Magic
# ----------------------------------------------------------------------------------------------

source layout/draw.tcl
begin dac_driver

# ---- helpers ---------------------------------------------------------------------------------
# a 0.26 um via1 about a centre snapped first, so rounding never shrinks the cut's room
proc via {x y} {
    set cx [grid $x]
    set cy [grid $y]
    box values [expr {$cx - 26}] [expr {$cy - 26}] [expr {$cx + 26}] [expr {$cy + 26}]
    paint via1
}

# a kit device with its centre at (x, y)
proc place {model name w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [expr {[grid $x] - ($x0 + $x1) / 2}]
    set dy [expr {[grid $y] - ($y0 + $y1) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# ---- generator geometry, by finger count ------------------------------------------------------
# The kit generator draws a 0.15 um fet about its centre: source and drain stripe centres, top
# gate pad centre, and guard ring inner and outer half-widths. Other finger counts stop the build.
proc fet {nf} {
    switch -- $nf {
        1 { return {sources {-0.22} drain 0.22 pad 0.0 inner 0.705 outer 0.875} }
        2 { return {sources {-0.48 0.48} drain 0.0 pad 0.24 inner 0.965 outer 1.135} }
        default { error "dac_driver.tcl: nf = $nf is not drawn" }
    }
}
# top gate pad's lower edge above the diffusion, and the ring's outer edge
set pad_gap  {nfet 0.16  pfet 0.205}
set ring_gap {nfet 0.87  pfet 0.915}

# ---- floor plan ------------------------------------------------------------------------------
# x: n-well band | vrefn rail | NMOS column in the isolated p-well | output straps | PMOS column |
# vref rail. The straps run between the columns, where neither device's metal lies.
set bits        {7 6 5 4 3 2 1}
set nmos_outer  0.0
set pmos_outer  0.0
foreach bit $bits {
    set nmos_outer [expr {max($nmos_outer, [dict get [fet [dict get $devices xn$bit nf]] outer])}]
    set pmos_outer [expr {max($pmos_outer, [dict get [fet [dict get $devices xp$bit nf]] outer])}]
}
set dnwell_left  0.4
set band_in      1.03
set band_out     0.4
set well_margin  0.5
set nmos_left    [expr {$dnwell_left + $band_in + $well_margin}]
set dnwell_right [expr {$nmos_left + 2 * $nmos_outer + $well_margin + $band_in}]
set strap_pitch  0.9
set strap_half   0.25
set strap_bit1   [expr {$nmos_left + 2 * $nmos_outer + 0.6}]
set strap_bit7   [expr {$strap_bit1 + 6 * $strap_pitch}]
set rail_right   [expr {$strap_bit7 + $strap_half + 0.5 + 2 * $pmos_outer}]
set row_gap      0.5

proc strap_x {bit} {
    global strap_bit7 strap_pitch
    return [expr {$strap_bit7 - (7 - $bit) * $strap_pitch}]
}

# ---- rows, bit 7 at the bottom --------------------------------------------------------------
# Bit 7 sits nearest the array, so the largest plate gets the shortest strap. Each PMOS keeps
# its ring against the vref rail and each NMOS its ring against the vrefn rail.
set cursor 0.0
set nmos_low  1e9
set nmos_high -1e9
set pmos_low  1e9
set pmos_high -1e9
foreach bit $bits {
    set p [dict get $devices xp$bit]
    set n [dict get $devices xn$bit]
    set half_p [expr {[dict get $p w] / [dict get $p nf] / 2.0}]
    set half_n [expr {[dict get $n w] / [dict get $n nf] / 2.0}]

    # diffusion tops level, so one straight met1 joins the two top gate pads
    set pmos_y [expr {$cursor + $half_p + [dict get $ring_gap pfet]}]
    set top    [expr {$pmos_y + $half_p}]
    set nmos_y [expr {$top - $half_n}]
    set geo_p  [fet [dict get $p nf]]
    set geo_n  [fet [dict get $n nf]]
    # A two-finger NMOS would put a source stripe across its drain's met1 exit.
    if {[dict get $n nf] != 1} { error "dac_driver.tcl: xn$bit has nf = [dict get $n nf]; the NMOS are drawn with one finger" }
    set pmos_x [expr {$rail_right - [dict get $geo_p outer]}]
    set nmos_x [expr {$nmos_left + [dict get $geo_n outer]}]
    dict set row $bit [dict create nmos_x $nmos_x pmos_x $pmos_x pmos_y $pmos_y nmos_y $nmos_y top $top \
        half_p $half_p half_n $half_n geo_p $geo_p geo_n $geo_n \
        nf_p [dict get $p nf] nf_n [dict get $n nf] l_p [dict get $p l] l_n [dict get $n l]]

    set pmos_low  [expr {min($pmos_low, $pmos_y - $half_p - [dict get $ring_gap pfet])}]
    set pmos_high [expr {max($pmos_high, $pmos_y + $half_p + [dict get $ring_gap pfet])}]
    set nmos_low  [expr {min($nmos_low, $nmos_y - $half_n - [dict get $ring_gap nfet])}]
    set nmos_high [expr {max($nmos_high, $nmos_y + $half_n + [dict get $ring_gap nfet])}]
    set cursor [expr {$pmos_y + $half_p + [dict get $ring_gap pfet] + $row_gap}]
}

# block outline, its lower left corner at the origin
set dnwell_low  [expr {$nmos_low - $well_margin - $band_in}]
set dnwell_high [expr {$nmos_high + $well_margin + $band_in}]
set lift [expr {-min($dnwell_low - $band_out, $pmos_low - 0.4)}]
set dnwell_low  [expr {$dnwell_low + $lift}]
set dnwell_high [expr {$dnwell_high + $lift}]
set bottom 0.0
set height_top [expr {max($dnwell_high + $band_out, $pmos_high + $lift + 0.4)}]
set left  [expr {$dnwell_left - $band_out}]
set right [expr {$rail_right + 0.35}]

# ---- devices ---------------------------------------------------------------------------------
foreach bit $bits {
    dict with row $bit {
        set pmos_y [expr {$pmos_y + $lift}]
        set nmos_y [expr {$nmos_y + $lift}]
        set top    [expr {$top + $lift}]
    }
    dict with row $bit {}
    place sky130_fd_pr__pfet_01v8 xp$bit [expr {$half_p * 2}] $l_p $nf_p $pmos_x $pmos_y
    place sky130_fd_pr__nfet_01v8 xn$bit [expr {$half_n * 2}] $l_n $nf_n $nmos_x $nmos_y
}

# ---- wells -------------------------------------------------------------------------------------
# One deep n-well under the NMOS column; its n-well band joins the PMOS well, so both sit on vref.
rect dnwell $dnwell_left $dnwell_low $dnwell_right $dnwell_high
rect nwell $left [expr {$dnwell_low - $band_out}] [expr {$dnwell_left + $band_in}] [expr {$dnwell_high + $band_out}]
rect nwell $left [expr {$dnwell_low - $band_out}] [expr {$dnwell_right + $band_out}] [expr {$dnwell_low + $band_in}]
rect nwell $left [expr {$dnwell_high - $band_in}] [expr {$dnwell_right + $band_out}] [expr {$dnwell_high + $band_out}]
rect nwell [expr {$dnwell_right - $band_in}] $bottom $right $height_top

# ---- rails and taps ----------------------------------------------------------------------------
# vrefn on the NMOS rings' left sides, vref on the PMOS rings' right sides, a full-height met1 each
set vrefn_x0 [expr {$nmos_left - 0.325}]
set vrefn_x1 [expr {$nmos_left + 0.17}]
set vref_x0  [expr {$rail_right - 0.17}]
set vref_x1  [expr {$rail_right + 0.3}]
rect metal1 $vrefn_x0 $bottom $vrefn_x1 $height_top
rect metal1 $vref_x0 $bottom $vref_x1 $height_top
foreach bit $bits {
    dict with row $bit {}
    set ring_n [expr {$half_n + [dict get $ring_gap nfet]}]
    set ring_p [expr {$half_p + [dict get $ring_gap pfet]}]
    rect locali $vrefn_x0 [expr {$nmos_y - $ring_n}] $vrefn_x1 [expr {$nmos_y + $ring_n}]
    rect mcon [expr {$vrefn_x0 + 0.05}] [expr {$nmos_y - $ring_n + 0.1}] [expr {$vrefn_x1 - 0.05}] [expr {$nmos_y + $ring_n - 0.1}]
    rect locali $vref_x0 [expr {$pmos_y - $ring_p}] $vref_x1 [expr {$pmos_y + $ring_p}]
    rect mcon [expr {$vref_x0 + 0.05}] [expr {$pmos_y - $ring_p + 0.1}] [expr {$vref_x1 - 0.05}] [expr {$pmos_y + $ring_p - 0.1}]

    # sources onto their own ring
    foreach source [dict get $geo_n sources] {
        set inner [dict get $geo_n inner]
        set edge [expr {$source < 0 ? -$inner : $inner}]
        rect locali [expr {$nmos_x + min($edge, $source)}] [expr {$nmos_y - $half_n}] \
            [expr {$nmos_x + max($edge, $source)}] [expr {$nmos_y + $half_n}]
    }
    foreach source [dict get $geo_p sources] {
        set inner [dict get $geo_p inner]
        set edge [expr {$source < 0 ? -$inner : $inner}]
        rect locali [expr {$pmos_x + min($edge, $source)}] [expr {$pmos_y - $half_p}] \
            [expr {$pmos_x + max($edge, $source)}] [expr {$pmos_y + $half_p}]
    }
}

# ---- gates and inputs ----------------------------------------------------------------------------
# Two-finger devices get their gate contacts on alternate ends; a poly bar over the top joins
# the first finger to the second finger's top pad.
foreach bit $bits {
    dict with row $bit {}
    foreach {model x y half nf} [list nfet $nmos_x $nmos_y $half_n $nf_n pfet $pmos_x $pmos_y $half_p $nf_p] {
        if {$nf == 2} {
            rect poly [expr {$x - 0.315}] [expr {$y + $half + 0.1}] [expr {$x + 0.405}] \
                [expr {$y + $half + [dict get $pad_gap $model] + 0.28}]
        }
    }
    # the unused bottom pads, grown to met1's minimum area
    rect metal1 [expr {$nmos_x - [dict get $geo_n pad] - 0.145}] [expr {$nmos_y - $half_n - [dict get $pad_gap nfet] - 0.39}] \
        [expr {$nmos_x - [dict get $geo_n pad] + 0.145}] [expr {$nmos_y - $half_n - [dict get $pad_gap nfet]}]
    rect metal1 [expr {$pmos_x - [dict get $geo_p pad] - 0.145}] [expr {$pmos_y - $half_p - [dict get $pad_gap pfet] - 0.39}] \
        [expr {$pmos_x - [dict get $geo_p pad] + 0.145}] [expr {$pmos_y - $half_p - [dict get $pad_gap pfet]}]

    set gate_low  [expr {$top + [dict get $pad_gap nfet]}]
    set gate_high [expr {$top + [dict get $pad_gap pfet] + 0.23}]
    set pad_p [expr {$pmos_x + [dict get $geo_p pad]}]
    rect metal1 [expr {$nmos_x - 0.3}] $gate_low [expr {$pad_p + 0.145}] $gate_high
    set via_low [expr {($gate_low + $gate_high) / 2 - 0.13}]
    rect metal2 $left [expr {$via_low - 0.03}] [expr {$nmos_x + 0.2}] [expr {$via_low + 0.29}]
    via $nmos_x [expr {$via_low + 0.13}]
    tag in$bit metal2 $left [expr {$via_low - 0.03}] [expr {$left + 0.3}] [expr {$via_low + 0.29}]
}

# ---- outputs -------------------------------------------------------------------------------------
# Straps leave the bottom edge in the array's bus order at its 0.9 um pitch. At each row its own
# strap is the rightmost one still running, so the PMOS drain reaches it on met2 from the right
# and the NMOS drain on met1 from the left.
foreach bit $bits {
    dict with row $bit {}
    set x [strap_x $bit]
    set drain_n [expr {$nmos_x + [dict get $geo_n drain]}]
    set drain_p [expr {$pmos_x + [dict get $geo_p drain]}]
    set link_n [expr {$nmos_y - $half_n}]
    set strap_top [expr {max($pmos_y, $link_n + 0.3) + 0.2}]
    rect metal2 [expr {$x - $strap_half}] $bottom [expr {$x + $strap_half}] $strap_top
    tag out$bit metal2 [expr {$x - $strap_half}] $bottom [expr {$x + $strap_half}] [expr {$bottom + 0.5}]

    # NMOS drain, met1 then up
    rect metal1 [expr {$drain_n - 0.115}] $link_n [expr {$x + 0.2}] [expr {$link_n + 0.3}]
    via $x [expr {$link_n + 0.15}]

    # PMOS drain, up then met2
    rect metal1 [expr {$drain_p - 0.13}] [expr {$pmos_y - 0.16}] [expr {$drain_p + 0.13}] [expr {$pmos_y + 0.16}]
    via $drain_p $pmos_y
    rect metal2 [expr {$x - $strap_half}] [expr {$pmos_y - 0.16}] [expr {$drain_p + 0.16}] [expr {$pmos_y + 0.16}]
}

# ---- supply pins ---------------------------------------------------------------------------------
tag vrefn metal1 $vrefn_x0 [expr {$height_top - 0.5}] $vrefn_x1 $height_top
tag vref metal1 $vref_x0 [expr {$height_top - 0.5}] $vref_x1 $height_top

# ---- well junctions, for the level above ---------------------------------------------------------
set iso_w [expr {$dnwell_right - $dnwell_left - 2 * $band_in}]
set iso_h [expr {$dnwell_high - $dnwell_low - 2 * $band_in}]
set dn_w  [expr {$dnwell_right - $dnwell_left}]
set dn_h  [expr {$dnwell_high - $dnwell_low}]
puts [format "dac_driver: isolated p-well %.3f x %.3f um, area %.2f um2, perimeter %.2f um" \
    $iso_w $iso_h [expr {$iso_w * $iso_h}] [expr {2 * ($iso_w + $iso_h)}]]
puts [format "dac_driver: deep n-well %.3f x %.3f um, area %.2f um2, perimeter %.2f um" \
    $dn_w $dn_h [expr {$dn_w * $dn_h}] [expr {2 * ($dn_w + $dn_h)}]]
puts [format "dac_driver: outline %.3f x %.3f um" [expr {$right - $left}] [expr {$height_top - $bottom}]]

finish
