# Drawing procedures shared by the block scripts. Coordinates are in microns.

proc at {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 {width 0.2}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# CONTACTS AND VIAS
proc mcon {x y} {
    square li $x $y 0.085
    square m1 $x $y 0.145
    square mcon $x $y 0.085
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

# The metal3 is widened to the minimum area, for a via3 landing that stands alone.
proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# Substrate or well tap, contacted to li and metal1 along its longer side
proc tap {kind x1 y1 x2 y2} {
    set contact [dict get {psubdiff psc nsubdiff nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {min($x1, $x2) + 0.2}] [expr {$middle - 0.085}] [expr {max($x1, $x2) - 0.2}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$middle - 0.085}] [expr {min($y1, $y2) + 0.2}] [expr {$middle + 0.085}] [expr {max($y1, $y2) - 0.2}]]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
}

# DEVICES
# Each device is generated once through a throw-away instance and then placed by name, because
# instances made by gencell under "units microns" lose their contacts and metal. settings is a
# list of generator keys and values over the kit's defaults, with the guard ring off.
proc device {generator settings} {
    set parameters [sky130::${generator}_defaults]
    if {[dict exists $parameters guard]} {dict set parameters guard 0}
    foreach {key value} $settings {dict set parameters $key $value}
    box 0 0 0 0
    magic::gencell sky130::$generator prototype {*}$parameters
    set cell [instance list celldef prototype]
    select cell prototype
    delete
    return $cell
}

# An instance of a generated cell with its bounding-box centre at (x, y)
proc place {cell name x y {orientation ""}} {
    box [at $x] [at $y] [at $x] [at $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [at $x] [at $y]
    } else {
        getcell $cell $orientation child 0 0 parent [at $x] [at $y]
    }
    identify $name
}

# A transistor generated without its top or bottom gate pad has its channel 0.155 um (nfet) or
# 0.18 um (pfet) off the centre of its bounding box. put places such a device by its channel
# centre.
proc transistor {generator settings} {
    set cell [device $generator $settings]
    set shift [expr {[string match *pfet* $generator] ? 0.18 : 0.155}]
    set ::channel($cell) 0.0
    if {[dict exists $settings topc] && ![dict get $settings topc]} {set ::channel($cell) $shift}
    if {[dict exists $settings botc] && ![dict get $settings botc]} {set ::channel($cell) -$shift}
    return $cell
}

proc put {cell name x y} {
    place $cell $name $x [expr {$y - $::channel($cell)}]
}

# A port label on metal in the top cell, numbered in the subcircuit's port order
proc pin {name layer index x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    label $name center $layer
    port make $index
}
