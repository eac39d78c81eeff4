# ----------------------------------------------------------------------------------------------
# draw.tcl: drawing helpers shared by the blocks' Magic scripts
# ----------------------------------------------------------------------------------------------
# Sourced first by layout/BLOCK.tcl. Coordinates are in um, snapped to Magic's 5 nm internal
# grid (200 units a um, with `snap internal`).

source [file join [file dirname [info script]] netlist.tcl]

# Open the block's cell and read its devices' sizes from its netlist into the global `devices`.
proc begin {cell} {
    global devices block
    set block $cell
    crashbackups stop
    drc off
    snap internal
    load $cell
    set devices [netlist::devices spice/$cell.spice $cell spice/sizes.spice]
}

# Write the GDS named by LAYOUT_OUT. A contact with no room for its cut is only a feedback
# entry in Magic, so any feedback entry fails the build.
proc finish {} {
    global env block
    select top cell
    gds write $env(LAYOUT_OUT)
    if {[feedback count] > 0} {
        puts "$block.tcl: [feedback count] GDS feedback entries: [feedback why]"
        exit 1
    }
    quit -noprompt
}

proc grid {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# a port: its metal painted and labelled
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# a port's label on metal drawn already
proc tag {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
}

# A full-width tap under a supply rail, from left to right at height y: diffusion (psd or nsd),
# its contacts (psc or nsc), li1, mcon and the met1 rail of half-height rail.
proc tap_rail {diff cont left right y rail} {
    rect $diff  [expr {$left + 0.2}] [expr {$y - 0.205}] [expr {$right - 0.2}] [expr {$y + 0.205}]
    rect $cont  [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    rect li     [expr {$left + 0.3}] [expr {$y - 0.165}] [expr {$right - 0.3}] [expr {$y + 0.165}]
    rect mcon   [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    rect metal1 $left [expr {$y - $rail}] $right [expr {$y + $rail}]
}

# via1 with its met1 and met2 pads
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

# A kit device of the netlist, one unguarded finger without gate contacts (the script draws its
# gate poly and contact), with its centre at (x, y).
proc finger {name x y} {
    global devices block
    set device [dict get $devices $name]
    if {[dict get $device nf] != 1} { error "$block.tcl: $name has nf > 1, which is not drawn" }
    box values 0 0 0 0
    magic::gencell sky130::[dict get $device model] $name w [dict get $device w] \
        l [dict get $device l] nf 1 guard 0 topc 0 botc 0
    select cell $name
    set cell [instance list celldef]
    delete
    getcell $cell child 0 0 parent [expr {[grid $x] / 200.0}]um [expr {[grid $y] / 200.0}]um
    identify $name
    select clear
}

proc width {name} { global devices; return [dict get $devices $name w] }
