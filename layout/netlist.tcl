# ----------------------------------------------------------------------------------------------
# netlist.tcl: device sizes of a block, read from its SPICE netlist
# ----------------------------------------------------------------------------------------------
namespace eval netlist {}

# Sourced by the blocks' Magic scripts, so that every drawn device takes the W, L and finger
# count that its schematic gives (spice/sizes.spice's parameters evaluated).

# ---- parameters of spice/sizes.spice -----------------------------------------------------------
proc netlist::params {path} {
    set values [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} { continue }
        foreach {-> name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)} $body] {
            dict set values [string tolower $name] $value
        }
    }
    close $file
    return $values
}

# ---- one expression: {drv_wp7/4} or 2.8 ---------------------------------------------------------
proc netlist::value {text params} {
    set text [string trim [string tolower $text] "{}'\""]
    set text [regsub -all {[a-z_]\w*} $text {[dict get $params &]}]
    return [expr {double([expr [subst $text]])}]
}

# ---- devices of one subcircuit: {name {w W l L nf NF model MODEL nets {d g s b}} ...} --------------
# W is the total width; a drawn finger is W / nf wide.
proc netlist::devices {path cell {sizes ""}} {
    set params [dict create]
    if {$sizes ne ""} { set params [netlist::params $sizes] }
    set file [open $path]
    set text [regsub -all {\n\+} [read $file] " "]
    close $file
    set inside 0
    set devices [dict create]
    foreach line [split $text "\n"] {
        set line [lindex [split $line "\$"] 0]
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} { set inside 1; continue }
        if {!$inside} { continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { break }
        if {![regexp -nocase {^\s*(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$} \
                  $line -> name d g s b model rest]} { continue }
        set device [dict create model $model nets [list $d $g $s $b] nf 1]
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $rest] {
            set key [string tolower $key]
            if {$key in {w l}} { dict set device $key [netlist::value $value $params] }
            # a finger count is a whole number: 1, not 1.0
            if {$key eq "nf"} { dict set device nf [expr {int(round([netlist::value $value $params]))}] }
        }
        dict set devices [string tolower $name] $device
    }
    return $devices
}
