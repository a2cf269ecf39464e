#------------------------------------------------------------------------------
# common.tcl  placement, paint and port procedures for the block scripts
#------------------------------------------------------------------------------
# Coordinates are in um; Magic runs with snap internal (5 nm a unit).

drc off
snap internal

# place one of the kit's device generators with its origin (the device's centre) at cx, cy
proc place {type name cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($cx * 200) - ($x2 - $x1) / 2}] [expr {round($cy * 200) - ($y2 - $y1) / 2}]
    select clear
}

proc paint_um {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contacts from one level to another on one rectangle (0 li, 1 met1 .. 4 met4),
# with each metal grown 0.09 um around it for its enclosure; via3 needs 0.32 um
proc stack_um {from to x1 y1 x2 y2} {
    set cuts   {mcon via1 via2 via3}
    set metals {locali metal1 metal2 metal3 metal4}
    for {set k $from} {$k <= $to} {incr k} {
        paint_um [lindex $metals $k] [expr {$x1 - 0.09}] [expr {$y1 - 0.09}] \
                                     [expr {$x2 + 0.09}] [expr {$y2 + 0.09}]
    }
    for {set k $from} {$k < $to} {incr k} {
        paint_um [lindex $cuts $k] $x1 $y1 $x2 $y2
    }
}

# a port: a label on metal in the top cell
proc port_um {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# write build/layout/CELL.gds and leave
proc finish {cell} {
    select top cell
    gds write build/layout/$cell.gds
    quit -noprompt
}
