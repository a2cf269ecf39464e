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
