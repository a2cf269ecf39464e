#------------------------------------------------------------------------------
# santos_reg.tcl  regulator layout, kit generators and coordinate wires
#------------------------------------------------------------------------------
# Units in um. MIM column on the left, transistors on the right; VSSA rail along
# the bottom, VDDA rail along the top, signal ports on the right edge.

source layout/common.tcl
load santos_reg -silent

#---- drawing helpers ----
proc g {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} { paint_um $layer [g $x1] [g $y1] [g $x2] [g $y2] }
proc hbar {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vbar {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc sq {layer x y s} { rect $layer [expr {$x - $s / 2.0}] [expr {$y - $s / 2.0}] [expr {$x + $s / 2.0}] [expr {$y + $s / 2.0}] }

# Contacts are queued and painted last, over the wires, with pads on both metals.
set cuts {}
proc mc {x y} { lappend ::cuts [list mc $x $y] }
# on a horizontal or vertical guard-ring strip, or a resistor's end
proc mch {x y} { lappend ::cuts [list mch $x $y] }
proc mcv {x y} { lappend ::cuts [list mcv $x $y] }
proc v1 {x y} { lappend ::cuts [list v1 $x $y] }
proc v2 {x y} { lappend ::cuts [list v2 $x $y] }
proc v3 {x y} { lappend ::cuts [list v3 $x $y] }
proc paint_cuts {} {
    foreach c $::cuts {
        lassign $c kind x y
        switch $kind {
            mc { sq locali $x $y 0.33; sq metal1 $x $y 0.35; sq viali $x $y 0.17 }
            mch { hbar locali [expr {$x - 0.25}] [expr {$x + 0.25}] $y 0.17; sq metal1 $x $y 0.35; sq viali $x $y 0.17 }
            mcv { vbar locali $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.17; sq metal1 $x $y 0.35; sq viali $x $y 0.17 }
            v1 { sq metal1 $x $y 0.46; sq metal2 $x $y 0.46; sq via1 $x $y 0.26 }
            v2 { sq metal2 $x $y 0.5; sq metal3 $x $y 0.5; sq via2 $x $y 0.28 }
            v3 { sq metal3 $x $y 0.6; sq metal4 $x $y 0.6; sq via3 $x $y 0.32 }
        }
    }
}

#---- rails ----
set xl -2.0
set xr 95.0
foreach layer {metal1 metal2 metal3} { rect $layer $xl -2.5 $xr -0.5 }
foreach layer {metal1 metal2 metal3 metal4} { rect $layer $xl 96.0 $xr 98.0 }
for {set x 0} {$x < 94} {set x [expr {$x + 6}]} {
    v1 $x -1.5; v2 [expr {$x + 1.5}] -1.5
    v1 $x 97.0; v2 [expr {$x + 1.5}] 97.0; v3 [expr {$x + 3}] 97.0
}

#---- MIM column: CS, then CAV A to C ----
# CS top plate (VS) leaves from its top edge; bottom plate (met3) joins the VSSA rail.
set xm 12.03
place sky130_fd_pr__cap_mim_m3_1 xcs $xm 12.0 w 22.2 l 22.2
rect metal3 2.0 -0.5 22.0 1.0
vbar metal4 11.5 22.0 24.6 1.0
hbar metal4 11.0 27.6 24.2 0.8
v3 27.3 24.2
set cav {35.8 58.8 81.8}
foreach y $cav name {xcava xcavb xcavc} {
    place sky130_fd_pr__cap_mim_m3_1 $name $xm $y w 20.6 l 20.6
    # top plate (D5) to the left bus, bottom-plate strip (VDDA) to the right bus
    hbar metal4 -1.5 2.0 $y 1.0
    hbar metal4 22.76 25.5 $y 1.0
}
vbar metal4 -1.1 35.0 82.6 0.8
vbar metal4 25.0 25.4 98.0 1.0
# CAVC's top plate drops to met3 and runs to D5's riser above the MAV array
vbar metal4 12.0 91.0 94.5 1.0
v3 12.0 94.2
hbar metal3 11.7 39.2 94.2 0.6

#---- tail mirror MTD (A) : MT (B), 2 x 4 units of 8/12 um, common centroid ----
set tx {34.8 48.23 61.66 75.09}
set ty {5.215 14.475}
set order {{A B B A} {B A A B}}
foreach yc $ty row $order r {0 1} {
    foreach xc $tx kind $row c {0 1 2 3} {
        place sky130_fd_pr__nfet_01v8 xt$r$c $xc $yc w 8 l 12 nf 1 guard 1 botc 0
        # source to the ring (VSSA)
        rect locali [expr {$xc - 6.23}] [expr {$yc - 4.545}] [expr {$xc - 6.06}] [expr {$yc - 4.175}]
        if {$kind eq "A"} { v1 [expr {$xc + 6.145}] [expr {$yc + 1.5}] } else { v1 [expr {$xc + 6.145}] [expr {$yc - 1.5}] }
    }
    # gates (ITAIL), drains of MTD (ITAIL) and of MT (VS)
    rect metal1 28.82 [expr {$yc + 4.005}] 81.07 [expr {$yc + 4.235}]
    hbar metal2 27.0 81.9 [expr {$yc - 1.5}] 0.46
    hbar metal2 28.5 83.8 [expr {$yc + 1.5}] 0.46
    v1 54.945 [expr {$yc + 4.12}]
    vbar metal2 54.945 [expr {$yc + 1.5}] [expr {$yc + 4.12}] 0.46
    v2 27.3 [expr {$yc - 1.5}]
    v2 83.5 [expr {$yc + 1.5}]
}
# bottom ring to the VSSA rail
rect metal1 28.0 -0.5 81.89 0.67
for {set x 29.0} {$x < 81.5} {set x [expr {$x + 2.0}]} { mch $x 0.585 }
# VS riser (tail, CS, pair sources); ITAIL riser to its port and MC3
vbar metal3 27.3 3.4 43.0 0.6
vbar metal3 83.5 3.7 16.3 0.6

#---- Vittoz pair: 5 x 5 units of 4/2 um, M5 at the centre, dummies on the rim ----
set px0 30.3
set py0 26.87
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set xc [expr {$px0 + 3.43 * $j}]
        set yc [expr {$py0 + 5.57 * $i}]
        place sky130_fd_pr__nfet_01v8 xp$i$j $xc $yc w 4 l 2 nf 1 guard 1
        if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
            # dummy: source, drain and gate to the ring (VSSA)
            rect locali [expr {$xc - 1.63}] [expr {$yc - 0.1}] [expr {$xc - 1.06}] [expr {$yc + 0.1}]
            rect locali [expr {$xc + 1.06}] [expr {$yc - 0.1}] [expr {$xc + 1.63}] [expr {$yc + 0.1}]
            rect locali [expr {$xc - 0.1}] [expr {$yc + 2.36}] [expr {$xc + 0.1}] [expr {$yc + 2.7}]
        } elseif {$i == 2 && $j == 2} {
            # M5: drain (D5) up on met3, gate (V5) down on met3
            v1 [expr {$xc + 1.145}] [expr {$yc - 0.1}]
            hbar metal2 [expr {$xc + 1.145}] [expr {$xc + 1.745}] [expr {$yc - 0.1}] 0.46
            v2 [expr {$xc + 1.745}] [expr {$yc - 0.1}]
            v1 $xc [expr {$yc - 2.3}]
            hbar metal2 $xc [expr {$xc + 0.6}] [expr {$yc - 2.3}] 0.46
            v2 [expr {$xc + 0.6}] [expr {$yc - 2.3}]
            v1 [expr {$xc - 1.145}] [expr {$yc - 1.0}]
        } else {
            # M4: source VS, drain VDDA, gate IREF
            v1 [expr {$xc - 1.145}] [expr {$yc - 1.0}]
            v1 [expr {$xc + 1.145}] [expr {$yc + 0.8}]
            v1 $xc [expr {$yc + 2.3}]
        }
    }
}
for {set i 1} {$i <= 3} {incr i} {
    set yc [expr {$py0 + 5.57 * $i}]
    hbar metal2 27.0 45.8 [expr {$yc - 1.0}] 0.46
    hbar metal2 28.5 49.1 [expr {$yc + 0.8}] 0.46
    hbar metal2 28.5 47.6 [expr {$yc + 2.3}] 0.46
    v2 27.3 [expr {$yc - 1.0}]
    v2 48.8 [expr {$yc + 0.8}]
    v2 47.3 [expr {$yc + 2.3}]
}
set m5x [expr {$px0 + 3.43 * 2}]
set m5y [expr {$py0 + 5.57 * 2}]
set d5x [expr {$m5x + 1.745}]
set v5x [expr {$m5x + 0.6}]
# D5 riser to the MAV array, CAVC and MC1
vbar metal3 $d5x [expr {$m5y - 0.35}] 94.5 0.5
# V5 down to the row under the pair, then to RATT and CC
vbar metal3 $v5x 21.75 [expr {$m5y - 2.05}] 0.5
v2 $v5x 22.0
hbar metal2 $v5x 78.8 22.0 0.46
# IREF riser (M4 gates, RATT, MDET drains), VDDA riser (M4 drains)
vbar metal3 47.3 22.95 55.33 0.6
vbar metal3 48.8 33.0 98.0 0.6
# pair ring to the tail ring, and to the MDET ring
vbar metal1 29.0 19.0 24.2 0.4
mch 29.0 19.105
mch 29.0 24.085
vbar metal1 29.2 51.8 54.2 0.4
mch 29.2 51.935
mch 29.2 54.105

#---- RATT, 500 kohm snake of high_po (20 x 25.13 um, 500.9 um drawn) ----
place sky130_fd_pr__res_high_po_0p35 xratt 61.3 38.0 l 25.13 nx 20 snake 1
mcv 53.415 26.0
vbar metal1 53.415 21.8 26.2 0.4
v1 53.415 22.0
mcv 69.185 26.0
vbar metal1 69.185 23.0 26.2 0.4
v1 69.185 23.2
hbar metal2 47.0 $xr 23.2 0.46
v2 47.3 23.2
# ring to the tail ring (VSSA)
vbar metal1 57.0 19.0 25.0 0.4
mch 57.0 19.105
mch 57.0 24.91

#---- CC, top plate on XG ----
place sky130_fd_pr__cap_mim_m3_1 xcc 78.5 30.0 w 9.85 l 9.85
v2 78.5 22.0
vbar metal3 78.5 21.75 25.5 0.6
vbar metal4 77.5 34.0 37.0 1.0
hbar metal4 77.0 $xr 36.6 0.8

#---- MDET (25 fingers of 1/1 um) and MX ----
set mdx 45.28
set mdy 55.235
place sky130_fd_pr__nfet_01v8 xmdet $mdx $mdy w 1 l 1 nf 25 guard 1 botc 0
set mxx [expr {$mdx + 17.91}]
place sky130_fd_pr__nfet_01v8 xmx $mxx $mdy w 1 l 1 nf 1 guard 1 botc 0
for {set k 0} {$k <= 25} {incr k} {
    set x [expr {$mdx - 16.125 + 1.29 * $k}]
    if {$k % 2 == 0} {
        rect locali [expr {$x - 0.085}] [expr {$mdy - 1.045}] [expr {$x + 0.085}] [expr {$mdy - 0.675}]
    } else {
        v1 $x [expr {$mdy - 0.155}]
    }
}
hbar metal2 30.2 61.65 [expr {$mdy - 0.155}] 0.46
v2 47.3 [expr {$mdy - 0.155}]
# gates of MDET and MX, MX's drain, on ITH
rect metal1 [expr {$mdx - 15.965}] [expr {$mdy + 0.505}] 65.6 [expr {$mdy + 0.735}]
rect locali [expr {$mxx - 0.73}] [expr {$mdy - 1.045}] [expr {$mxx - 0.56}] [expr {$mdy - 0.675}]
rect metal1 [expr {$mxx + 0.53}] [expr {$mdy + 0.3}] [expr {$mxx + 0.76}] [expr {$mdy + 0.6}]
v1 65.3 [expr {$mdy + 0.62}]
hbar metal2 65.3 66.05 [expr {$mdy + 0.62}] 0.46
v2 65.8 [expr {$mdy + 0.62}]
vbar metal3 65.8 [expr {$mdy + 0.37}] 68.5 0.6

#---- MAV (A) : MAO (B), 2 x 2 units of 6/16 um ----
set ax {37.48 54.91}
set ay {61.87 69.18}
set aorder {{A B} {B A}}
foreach yc $ay row $aorder {
    foreach xc $ax kind $row c {0 1} {
        place sky130_fd_pr__pfet_01v8 xa[lsearch $ay $yc]$c $xc $yc w 6 l 16 nf 1 guard 1 botc 0
        rect locali [expr {$xc - 8.23}] [expr {$yc - 3.57}] [expr {$xc - 8.06}] [expr {$yc - 3.2}]
        if {$kind eq "A"} { v1 [expr {$xc + 8.145}] [expr {$yc + 1.0}] } else { v1 [expr {$xc + 8.145}] [expr {$yc - 1.0}] }
    }
    rect metal1 29.5 [expr {$yc + 3.025}] 62.89 [expr {$yc + 3.255}]
    hbar metal2 28.5 63.9 [expr {$yc + 1.0}] 0.46
    hbar metal2 28.5 66.1 [expr {$yc - 1.0}] 0.46
    v1 46.195 [expr {$yc + 3.14}]
    vbar metal2 46.195 [expr {$yc + 1.0}] [expr {$yc + 3.14}] 0.46
    v2 $d5x [expr {$yc + 1.0}]
    v2 65.8 [expr {$yc - 1.0}]
}
# n-well ring to the VDDA rail
vbar metal1 30.0 72.7 96.0 0.4
mch 30.0 72.835

#---- power-down: MC1 and MIP (pfets), MIN, MC2, MC3 (nfets) ----
# MC1: D5 clamp; MIP, MIN: ENB = not ENA
foreach name {xmc1 xmip} xc {42.0 46.0} {
    place sky130_fd_pr__pfet_01v8 $name $xc 85.0 w 1 l 0.5 nf 1 guard 1
    rect locali [expr {$xc - 0.88}] 84.9 [expr {$xc - 0.31}] 85.1
    rect metal1 [expr {$xc - 0.23}] 85.705 [expr {$xc + 0.23}] 86.83
    v1 $xc 86.6
    v1 [expr {$xc + 0.395}] 85.0
    vbar metal1 [expr {$xc - 0.6}] 86.2 96.0 0.4
    mch [expr {$xc - 0.6}] 86.33
}
hbar metal2 $d5x 42.395 85.0 0.46
v2 $d5x 85.0
hbar metal2 46.395 90.0 85.0 0.46
place sky130_fd_pr__nfet_01v8 xmin 76.0 88.0 w 0.5 l 0.5 nf 1 guard 1
rect locali 75.12 87.9 75.69 88.1
rect metal1 75.77 86.37 76.23 87.59
v1 76.0 86.6
v1 76.395 88.0
hbar metal2 76.395 90.0 88.0 0.46
hbar metal2 42.0 $xr 86.6 0.46
mcv 76.965 88.8
hbar metal1 76.8 91.6 88.8 0.4
v1 91.4 88.8
hbar metal2 91.4 92.0 88.8 0.46
v2 92.0 88.8
# ENB and VSSA risers on the right
vbar metal3 90.0 11.75 88.25 0.6
foreach y {85.0 88.0} { v2 90.0 $y }
vbar metal3 92.0 -2.5 89.05 0.6
# MC2: ITH clamp
place sky130_fd_pr__nfet_01v8 xmc2 68.5 62.0 w 1 l 0.5 nf 1 guard 1
rect locali 68.81 61.9 69.38 62.1
v1 68.105 62.0
hbar metal2 65.8 68.105 62.0 0.46
v2 65.8 62.0
rect metal1 68.27 62.66 68.73 64.03
v1 68.5 63.8
hbar metal2 68.5 90.0 63.8 0.46
v2 90.0 63.8
mch 64.2 56.365
vbar metal1 64.2 56.2 60.9 0.4
hbar metal1 64.0 67.8 60.715 0.4
mch 67.6 60.715
# MC3: ITAIL clamp
place sky130_fd_pr__nfet_01v8 xmc3 87.0 10.0 w 1 l 0.5 nf 1 guard 1
rect locali 87.31 9.9 87.88 10.1
v1 86.605 10.0
hbar metal2 83.5 86.605 10.0 0.46
v2 83.5 10.0
rect metal1 86.77 10.66 87.23 12.23
v1 87.0 12.0
hbar metal2 87.0 90.0 12.0 0.46
v2 90.0 12.0
vbar metal1 87.0 -0.5 8.8 0.4
mch 87.0 8.715

#---- ports ----
v2 83.5 4.0
hbar metal2 83.5 $xr 4.0 0.46
v2 65.8 66.0
hbar metal2 65.8 $xr 66.0 0.46

paint_cuts

port_um VSSA metal1 $xl -2.5 [expr {$xl + 1.0}] -0.5
port_um VDDA metal1 $xl 96.0 [expr {$xl + 1.0}] 98.0
port_um XG metal4 [expr {$xr - 1.0}] 36.2 $xr 37.0
port_um ITAIL metal2 [expr {$xr - 1.0}] 3.77 $xr 4.23
port_um ITH metal2 [expr {$xr - 1.0}] 65.77 $xr 66.23
port_um IREF metal2 [expr {$xr - 1.0}] 22.97 $xr 23.43
port_um ENA metal2 [expr {$xr - 1.0}] 86.37 $xr 86.83

finish santos_reg
