#------------------------------------------------------------------------------
# santos_core.tcl  layout of the Santos core
#------------------------------------------------------------------------------
# Floorplan (um): C2 (4 x 2 units) and C1 (4 x 1) at the left, M1 in its deep
# n-well beside them, the MD : MS row and the clamps below it, RN and RB as
# vertical strips at the right. met1 runs vertical, met2 horizontal, met3 and
# met4 carry the long nets.
source layout/common.tcl
load santos_core -silent

#---- feedback capacitors ----
# Bottom plates of C2 merged into one met3 sheet (VSSA); C2's tops and C1's
# bottoms meet on a met4 bar in the gap (S); C1's tops on a met4 bar above (XG).
place sky130_fd_pr__cap_mim_m3_1 xc2 55.22 26.45 w 24.85 l 24.85 nx 4 ny 2
place sky130_fd_pr__cap_mim_m3_1 xc1 55.22 68.6  w 24.85 l 24.85 nx 4 ny 1
paint_um metal3 0 0.6 110.44 52.3
foreach left {0.395 28.305 56.215 84.125} {
    paint_um metal4 [expr {$left + 1}] 52.9 [expr {$left + 23.46}] 54.4
    paint_um metal4 [expr {$left + 1}] 80.8 [expr {$left + 23.46}] 82.6
}
foreach strip {26.21 54.12 82.03 109.94} {
    paint_um metal4 $strip 54.4 [expr {$strip + 0.48}] 56.1
}
paint_um metal4 0.4 53.9 114 54.9
paint_um metal4 0.4 82.0 212.4 83.0

#---- M1 in deep n-well ----
# Ten fingers of 5 um; even strips are S, odd strips VDDA. The p-well's guard
# ring is tied to S (body on source).
place sky130_fd_pr__nfet_01v8 xm1 125 40 w 5 l 0.5 nf 10 topc 1 botc 0
paint_um dnwell 118.77 35.16 131.23 44.84
paint_um nwell  118.37 34.76 131.63 45.24
box 119.8um 36.19um 130.2um 43.81um
erase nwell
paint_um pwell 119.8 36.19 130.2 43.81
paint_um nsd    130.43 36.88 131.07 43.12
paint_um nsc    130.55 37.0 130.95 43.0
stack_um 0 1 130.6 37.2 130.9 42.8
paint_um metal1 130.55 37.1 130.95 42.9
paint_um metal1 121.2 42.505 128.8 42.735
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {125 - 3.95 + 0.79 * $k}]
    if {$k % 2 == 0} {
        stack_um 1 2 [expr {$x - 0.13}] 37.6 [expr {$x + 0.13}] 37.9
    } else {
        stack_um 1 2 [expr {$x - 0.13}] 41.15 [expr {$x + 0.13}] 41.45
    }
}
paint_um locali 120.45 39.9 121.1 40.1
paint_um locali 128.9 39.9 129.55 40.1
paint_um metal2 112 37.6 129.2 37.9
paint_um metal2 120.9 41.15 140.1 41.45
stack_um 1 2 130.6 41.15 130.9 41.45
# gate to XG on met3
paint_um metal1 124.85 42.5 125.15 47.6
stack_um 1 3 124.7 47.0 125.3 47.6
paint_um metal3 116 47.0 125.3 47.6
paint_um metal3 116 47.0 117 83.0
stack_um 3 4 116 82.0 117 83.0
# S from M1 and the row up to the capacitor bar
paint_um metal2 112 19.0 113 54.9
stack_um 2 4 112 53.9 113.9 54.9
paint_um metal3 112 53.9 113.9 54.9

#---- mirror row ----
# Dummy, MS1..MS10, MD, MS11..MS20, dummy at a 2.6 um pitch: abutting guard
# rings, MD at the centroid of the MS units.
set names {xdl xms1 xms2 xms3 xms4 xms5 xms6 xms7 xms8 xms9 xms10 xmd \
           xms11 xms12 xms13 xms14 xms15 xms16 xms17 xms18 xms19 xms20 xdr}
for {set i 0} {$i < 23} {incr i} {
    set x [expr {137 + 2.6 * $i}]
    set name [lindex $names $i]
    place sky130_fd_pr__nfet_01v8 $name $x 20 w 2.5 l 1 nf 1 topc 1 botc 0
    paint_um locali [expr {$x - 1.2}] 19.9 [expr {$x - 0.6}] 20.1
    stack_um 0 1 [expr {$x - 0.1}] 18.035 [expr {$x + 0.1}] 18.205
    switch -glob $name {
        xd? {
            paint_um locali [expr {$x + 0.6}] 19.9 [expr {$x + 1.2}] 20.1
            paint_um locali [expr {$x - 0.1}] 21.4 [expr {$x + 0.1}] 21.85
        }
        xmd {
            paint_um metal1 [expr {$x + 0.2}] 20.9 [expr {$x + 0.76}] 21.485
            paint_um metal1 [expr {$x - 0.15}] 21.255 [expr {$x + 0.15}] 24.85
            stack_um 1 2 [expr {$x - 0.15}] 24.5 [expr {$x + 0.15}] 24.8
        }
        default {
            stack_um 1 2 [expr {$x + 0.515}] 19.0 [expr {$x + 0.775}] 19.3
            paint_um metal1 [expr {$x - 0.15}] 21.255 [expr {$x + 0.15}] 23.35
            stack_um 1 2 [expr {$x - 0.15}] 23.0 [expr {$x + 0.15}] 23.3
        }
    }
}
paint_um metal1 114 17.7 197 18.3
paint_um metal2 112 19.0 194.5 19.3
paint_um metal2 137 23.0 206.1 23.3
paint_um metal2 150 24.5 199.3 24.8
# VSSA to the C2 sheet
stack_um 1 3 114 17.6 115.4 18.4
paint_um metal3 110 17.5 115.4 18.5

#---- clamps and ENB inverter ----
place sky130_fd_pr__nfet_01v8 xmcl1 150 10 w 1 l 0.5 nf 1 topc 1 botc 0
place sky130_fd_pr__nfet_01v8 xmcl2 154 10 w 1 l 0.5 nf 1 topc 1 botc 0
place sky130_fd_pr__nfet_01v8 xmin  158 10 w 0.5 l 0.5 nf 1 topc 1 botc 0
place sky130_fd_pr__pfet_01v8 xmip  163 10 w 1 l 0.5 nf 1 topc 1 botc 0
foreach x {150 154 158 163} {
    paint_um locali [expr {$x - 0.95}] 9.9 [expr {$x - 0.4}] 10.1
}
# VSSA rail under the clamps, joined to the row's rail
paint_um metal1 147 7.6 159.5 8.1
paint_um metal1 147 7.6 147.4 18.3
foreach {x y} {149.9 8.785 153.9 8.785 157.2 9.035} {
    stack_um 0 1 $x $y [expr {$x + 0.2}] [expr {$y + 0.17}]
    paint_um metal1 $x 8.1 [expr {$x + 0.3}] [expr {$y + 0.17}]
}
# ENA
paint_um metal1 157.85 10.25 158.15 12.6
paint_um metal1 162.85 10.5 163.15 12.6
paint_um metal1 157.8 12.3 163.2 12.6
# ENB: inverter drains to the clamp gates
paint_um metal1 158.28 8.4 158.51 9.7
paint_um metal1 163.28 8.4 163.51 9.4
stack_um 1 2 158.25 8.4 158.55 8.7
stack_um 1 2 163.25 8.4 163.55 8.7
paint_um metal2 151.9 8.4 163.6 8.7
paint_um metal2 151.9 8.4 152.2 11.6
paint_um metal2 149.7 11.3 154.3 11.6
paint_um metal1 149.85 10.505 150.15 11.6
paint_um metal1 153.85 10.505 154.15 11.6
stack_um 1 2 149.85 11.3 150.15 11.6
stack_um 1 2 153.85 11.3 154.15 11.6
# clamp drains up to GS and IREF on met3
stack_um 1 3 150.25 9.4 150.55 9.7
paint_um metal3 150.1 9.3 150.7 23.45
stack_um 2 3 150.2 23.0 150.6 23.3
stack_um 1 3 154.25 9.4 154.55 9.7
paint_um metal3 154.1 9.3 154.7 24.9
stack_um 2 3 154.2 24.5 154.6 24.8
# VDDA to the inverter's p-device on met3
stack_um 2 3 139.5 41.0 140.1 41.6
paint_um metal3 139.5 6.6 140.1 41.6
paint_um metal3 139.5 6.6 162.7 7.2
stack_um 0 1 162.2 8.76 162.5 8.93
paint_um metal1 162.1 6.6 162.6 8.95
stack_um 1 3 162.1 6.6 162.6 7.2

#---- noise filter ----
# CN's top plate (GS) leaves downward on met4, then met3 to the GS bus.
place sky130_fd_pr__cap_mim_m3_1 xcn 175 55 w 22.2 l 22.2
paint_um metal4 170 41.5 172 44.5
stack_um 3 4 170 41.5 172 42.2
paint_um metal3 169.8 41.3 172.2 42.4
paint_um metal3 170.8 23.0 171.4 42.4
stack_um 2 3 170.8 23.0 171.4 23.3
paint_um metal3 187 44 197.1 45
paint_um metal3 196.5 17 197.1 45
stack_um 1 3 196.5 17.7 197.1 18.3
# RN: four strips in series, IREF to GS
for {set k 0} {$k < 4} {incr k} {
    place sky130_fd_pr__res_high_po_0p69 xrn$k [expr {199 + 2.3 * $k}] 52.5 l 54
    set x [expr {199 + 2.3 * $k}]
    stack_um 0 1 [expr {$x - 0.9}] 22.77 [expr {$x - 0.7}] 22.94
    paint_um metal1 [expr {$x - 0.95}] 21.9 [expr {$x - 0.65}] 22.94
}
paint_um metal1 196.5 21.9 206.5 22.4
paint_um metal1 196.6 17.7 197 22.4
stack_um 1 2 198.85 24.5 199.15 24.8
paint_um metal1 198.7 79.5 201.6 80.0
paint_um metal1 201.0 24.0 203.9 24.5
paint_um metal1 203.3 79.5 206.2 80.0
paint_um metal1 205.605 22.91 206.195 23.6
stack_um 1 2 205.75 23.0 206.05 23.3

#---- gate bias ----
# RB: ten 50.1 um strips in series, XG at the first, VGB at the last.
for {set j 0} {$j < 10} {incr j} {
    set x [expr {212 + 2.2 * $j}]
    place sky130_fd_pr__res_high_po_0p35 xrb$j $x 55 l 50.1
    stack_um 0 1 [expr {$x - 0.1}] 27.22 [expr {$x + 0.1}] 27.39
    paint_um metal1 [expr {$x - 0.15}] 26.5 [expr {$x + 0.15}] 27.39
    if {$j % 2 == 0} {
        paint_um metal1 [expr {$x - 0.125}] 28.3 [expr {$x + 2.325}] 28.9
    } elseif {$j < 9} {
        paint_um metal1 [expr {$x - 0.125}] 81.2 [expr {$x + 2.325}] 81.8
    }
}
paint_um metal1 211 26.0 232.5 26.5
stack_um 1 3 211 26.0 211.6 26.6
paint_um metal3 196.5 26.0 211.6 26.6
paint_um metal1 211.65 81.2 212.35 82.6
stack_um 1 4 211.65 81.9 212.35 82.6
paint_um metal1 231.5 81.2 232.1 82.4

#---- ports ----
port_um XG   metal4 0.4 82.0 2.4 83.0
port_um VGB  metal1 231.5 81.8 232.1 82.4
port_um IREF metal2 196.0 24.5 197.0 24.8
port_um ENA  metal1 159.5 12.3 161.5 12.6
port_um VDDA metal2 134.0 41.15 136.0 41.45
port_um VSSA metal1 120.0 17.7 122.0 18.3

finish santos_core
