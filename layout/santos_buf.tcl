#------------------------------------------------------------------------------
# santos_buf.tcl  layout of the clock buffer and qualifier
#------------------------------------------------------------------------------
# Floorplan (um): the 53 high_po strips of 124.4 um in one bank at the bottom
# (y 0 to 130), the MIM capacitors over it; above it two tiers of transistors.
# Tier 1: the inverter (with dummies), the enable and header devices and the
# logic; tier 2: the comparator, the input pair ABBA and its loads ABBA, each
# with dummies. Each tier is an NMOS row (gate contacts up) and a PMOS row
# (gate contacts down) with a gate channel between them and a drain channel
# outside each row. met1 runs vertical (stubs from the devices), met2
# horizontal (channel tracks), met3 vertical (risers between channels and the
# lines along the right edge), met4 reaches the capacitors' top plates.
source layout/common.tcl
load santos_buf -silent

#---- wires ----
# Every wire names its net, for the reader; coordinates snap to 5 nm.
proc g {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }
proc w {layer net x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    paint_um $layer $xa $ya $xb $yb
}
# a contact stack from level a to b (0 li, 1 met1 .. 4 met4) centred on x, y
proc via {net a b x y} {
    set metals {locali metal1 metal2 metal3 metal4}
    set cuts {mcon via1 via2 via3}
    set hs {0.085 0.13 0.15 0.22}
    for {set k $a} {$k < $b} {incr k} {
        set h [lindex $hs $k]
        set e [expr {$h + 0.09}]
        w [lindex $metals $k] $net [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
        w [lindex $metals [expr {$k + 1}]] $net [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
        paint_um [lindex $cuts $k] [g [expr {$x - $h}]] [g [expr {$y - $h}]] [g [expr {$x + $h}]] [g [expr {$y + $h}]]
    }
}
proc vb {layer net x y1 y2 {hw 0.15}} { w $layer $net [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2 }
proc hb {layer net y x1 x2 {hw 0.15}} { w $layer $net $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}] }

#---- channel tracks ----
# Y(ch,net) is the track of a net in a channel; each connection adds its x and
# the tracks are painted last, from the first to the last connection.
proc on {ch net x} { lappend ::TX($ch,$net) $x }
proc ty {ch net} { return $::Y($ch,$net) }
proc paint_tracks {} {
    foreach key [array names ::TX] {
        lassign [split $key ,] ch net
        set xs [lsort -real $::TX($key)]
        hb metal2 $net $::Y($key) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}]
        # full pad height between vias closer than 1 um (no notch between their pads)
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set xa [lindex $xs [expr {$i - 1}]]; set xb [lindex $xs $i]
            if {$xb - $xa < 1.0 && $xb > $xa} { hb metal2 $net $::Y($key) $xa $xb 0.24 }
        }
    }
}
# a riser: met3 from y1 to y2 at x, with via2 onto each listed channel track
proc riser {net x y1 y2 args} {
    vb metal3 $net $x $y1 $y2 0.2
    foreach ch $args {
        via $net 2 3 $x [ty $ch $net]
        on $ch $net $x
    }
}

#---- devices ----
# D(name) = kind cx cy w l flip nf; flip 1 puts the gate contact below.
# Offsets measured on the kit's generated cells (nf 1, and nf 2 for the headers).
# (w and l go to the generator without a trailing .0: "w 1.0" and "w 5.0 nf 2"
# gave one cell name, and the second device silently replaced the first)
proc num {v} { return [expr {$v == int($v) ? int($v) : $v}] }
proc dev {name type cx cy w l flip {nf 1}} {
    if {$flip} {set tc 0; set bc 1} else {set tc 1; set bc 0}
    set w [num $w]; set l [num $l]
    place sky130_fd_pr__$type $name $cx $cy w $w l $l nf $nf topc $tc botc $bc
    set kind [string index $type 0]
    set ::D($name) [list $kind $cx $cy $w $l $flip $nf]
}
# rows are centred on YN, YP (rings of unequal height share a strip only when
# centred: the generator centres the ring's contacts on each strip)
proc nrow {name type cx w l} { dev $name $type $cx $::YN $w $l 0 }
proc prow {name type cx w l {nf 1}} { dev $name $type $cx $::YP [expr {$w / double($nf)}] $l 1 $nf }
proc geo {name} {
    lassign $::D($name) kind cx cy w l flip nf
    if {$kind eq "n"} { set dy 0.155; set g0 0.005; set g1 0.235; set rh [expr {$w / 2.0 + 0.715}] } \
    else              { set dy 0.18;  set g0 0.025; set g1 0.255; set rh [expr {$w / 2.0 + 0.74}] }
    return [list $kind $cx $cy $w $l $flip $nf $dy $g0 $g1 $rh]
}
# source/drain met1 strip: side L, R (nf 1) or L, M, R (nf 2)
proc sd {name side} {
    lassign [geo $name] kind cx cy w l flip nf dy
    set s [expr {$flip ? $dy : -$dy}]
    set y1 [expr {$cy - $w / 2.0 + $s}]; set y2 [expr {$cy + $w / 2.0 + $s}]
    if {$nf == 2} {
        set xc [expr {$cx + ($side eq "L" ? -0.79 : ($side eq "R" ? 0.79 : 0.0))}]
        return [list [expr {$xc - 0.115}] $y1 [expr {$xc + 0.115}] $y2]
    }
    if {$side eq "L"} {
        return [list [expr {$cx - $l / 2.0 - 0.26}] $y1 [expr {$cx - $l / 2.0 - 0.03}] $y2]
    }
    return [list [expr {$cx + $l / 2.0 + 0.03}] $y1 [expr {$cx + $l / 2.0 + 0.26}] $y2]
}
# gate met1 strip (nf 2: the bar drawn over both gate contacts)
proc gt {name} {
    lassign [geo $name] kind cx cy w l flip nf dy g0 g1
    set hx [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$nf == 2} { set hx 0.625 }
    if {$flip} {
        return [list [expr {$cx - $hx}] [expr {$cy - $w / 2.0 - $g1}] [expr {$cx + $hx}] [expr {$cy - $w / 2.0 - $g0}]]
    }
    return [list [expr {$cx - $hx}] [expr {$cy + $w / 2.0 + $g0}] [expr {$cx + $hx}] [expr {$cy + $w / 2.0 + $g1}]]
}
proc ringx {name side} {
    lassign [geo $name] kind cx cy w l flip nf
    set hw [expr {$nf == 2 ? 1.445 : $l / 2.0 + 0.8}]
    return [expr {$side eq "L" ? $cx - $hw + 0.085 : $cx + $hw - 0.085}]
}
# li from a source/drain strip, or from the gate contact, to the ring beside it
proc tie_sd {name side} {
    lassign [geo $name] kind cx cy w l
    set r [sd $name $side]
    set y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
    set h [expr {min(0.2, $w / 2.0 - 0.05)}]
    if {$side eq "L"} {
        paint_um locali [g [expr {$cx - $l / 2.0 - 0.8}]] [g [expr {$y - $h}]] [g [expr {$cx - $l / 2.0 - 0.06}]] [g [expr {$y + $h}]]
    } else {
        paint_um locali [g [expr {$cx + $l / 2.0 + 0.06}]] [g [expr {$y - $h}]] [g [expr {$cx + $l / 2.0 + 0.8}]] [g [expr {$y + $h}]]
    }
}
proc tie_gate {name} {
    lassign [geo $name] kind cx cy w l flip nf dy g0 g1 rh
    set h [expr {min(0.3, $l / 2.0 - 0.05)}]
    if {$flip} {
        paint_um locali [g [expr {$cx - $h}]] [g [expr {$cy - $rh}]] [g [expr {$cx + $h}]] [g [expr {$cy - $w / 2.0 - 0.1}]]
    } else {
        paint_um locali [g [expr {$cx - $h}]] [g [expr {$cy + $w / 2.0 + 0.1}]] [g [expr {$cx + $h}]] [g [expr {$cy + $rh}]]
    }
}
proc dummy {name body} {
    tie_sd $name L; tie_sd $name R; tie_gate $name
}
# a source/drain strip to its track in channel ch: met1 from the strip's end
# to the track, via1 beside the strip (outward), so the two strips of a short
# device can reach different tracks
proc stub {name side ch net} {
    set r [sd $name $side]
    lassign $r x1 y1 x2 y2
    set y [ty $ch $net]
    if {$y < $y1} { w metal1 $net $x1 [expr {$y - 0.1}] $x2 $y1 } else { w metal1 $net $x1 $y2 $x2 [expr {$y + 0.1}] }
    switch $side { L {set xv [expr {$x1 - 0.13}]} R {set xv [expr {$x2 + 0.13}]} M {set xv [expr {($x1 + $x2) / 2.0}]} }
    via $net 1 2 $xv $y
    on $ch $net $xv
}
# the gate to its track: met1 at the device's centre line, via1 on the track
proc gate {name ch net} {
    lassign [gt $name] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [ty $ch $net]
    if {$y > $y2} { vb metal1 $net $x $y1 $y } else { vb metal1 $net $x $y $y2 }
    if {[lindex $::D($name) 6] == 2} { w metal1 $net $x1 $y1 $x2 $y2 }
    # a gate of the same net close by already has its via: join it in met1
    if {[info exists ::GV($ch,$net)]} {
        foreach xo $::GV($ch,$net) {
            if {abs($xo - $x) < 0.8} { hb metal1 $net $y [expr {min($x, $xo) - 0.22}] [expr {max($x, $xo) + 0.22}] 0.22; return }
        }
    }
    lappend ::GV($ch,$net) $x
    via $net 1 2 $x $y
    on $ch $net $x
}
# met1 across the shared ring between the right strip of a and the left strip of b
proc jump {a b net} {
    set ra [sd $a R]; set rb [sd $b L]
    set y1 [expr {max([lindex $ra 1], [lindex $rb 1])}]
    set y2 [expr {min([lindex $ra 3], [lindex $rb 3])}]
    set yc [expr {($y1 + $y2) / 2.0}]
    w metal1 $net [lindex $ra 0] [expr {$yc - 0.15}] [lindex $rb 2] [expr {$yc + 0.15}]
}
# a ring (body) contact at the outer ring strip, met1 to the body's track
proc rtap {name side ch net} {
    lassign [geo $name] kind cx cy w l flip nf dy g0 g1 rh
    set x [ringx $name $side]
    set y [ty $ch $net]
    if {$flip} { set yr [expr {$cy + $rh - 0.085}] } else { set yr [expr {$cy - $rh + 0.085}] }
    via $net 0 1 $x $yr
    vb metal1 $net $x $yr $y
    via $net 1 2 $x $y
    on $ch $net $x
}

#==============================================================================
# Resistor bank: 53 strips of 124.4 um (nx 53, 0.83 um pitch), in series by
# met1 jumpers at alternate ends. Strip order and the nets at their ends:
#  0-15 Rfb (B at 0 top, A at 15 top)     16-23 RH (ENB at 16, HOLD at 23, tops)
#  24 RT1 (S1P top), 35 RT2 (S1M top), T1 below (apart: S1P and S1M rise 9 um apart)
#  25-34 RC (OUTB at 25 top, M at 34 top)
#  36 RM1 (VD top) 37 RM2 38 RM3 39 RA1 (DP top) 40 RD1 (DM top) 41 RM4
#  42 RM5 43 RM6 (VSSA top); M on the bar under 38-41
#  44-52 RB9..RB1 (DM at 44 top, OUT at 52 below)
#==============================================================================
set XB0 1.825
set PB 0.83
proc xs {k} { return [expr {$::XB0 + $::PB * $k}] }
place sky130_fd_pr__res_high_po_0p35 xrbank [expr {[xs 26]}] 65.055 l 124.4 nx 53
# terminal pads (met1): top 127.2..129.305, bottom 0.805..2.91
array set RTOP {0 B 15 A 16 ENB 23 HOLD 24 S1P 25 OUTB 34 M 35 S1M 36 VD 39 DP 40 DM 43 VSSA 44 DM}
array set RBOT {24 T1 35 T1 38 M 39 M 40 M 41 M 52 OUT}
# pad nets: PN(t,k), PN(b,k); a jumper gives strip k+1 the net of strip k
for {set k 0} {$k < 53} {incr k} {
    set PN(t,$k) [expr {[info exists RTOP($k)] ? $RTOP($k) : "rt$k"}]
    set PN(b,$k) [expr {[info exists RBOT($k)] ? $RBOT($k) : "rb$k"}]
}
# jumpers: pairs joined at the top (t) or the bottom (b)
proc rjump {k end} {
    set k1 [expr {$k + 1}]
    if {[string match r* $::PN($end,$k1)]} { set ::PN($end,$k1) $::PN($end,$k) }
    if {[string match r* $::PN($end,$k)]} { set ::PN($end,$k) $::PN($end,$k1) }
    set net $::PN($end,$k)
    set x1 [expr {[xs $k] - 0.125}]; set x2 [expr {[xs $k1] + 0.125}]
    if {$end eq "t"} { w metal1 $net $x1 127.6 $x2 128.1 } else { w metal1 $net $x1 0.98 $x2 2.0 }
}
proc rchain {first n} {
    for {set j 0} {$j < $n - 1} {incr j} { rjump [expr {$first + $j}] [expr {$j % 2 == 0 ? "b" : "t"}] }
}
rchain 0 16
rchain 16 8
rchain 25 10
rjump 36 b; rjump 37 t; rjump 41 t; rjump 42 b
rchain 44 9
# the M bar under strips 38 to 41
w metal1 M [expr {[xs 38] - 0.125}] 1.5 [expr {[xs 41] + 0.125}] 2.0
# RM6's top end on the ring (VSSA)
w locali VSSA [expr {[xs 43] - 0.175}] 129.2 [expr {[xs 43] + 0.175}] 129.9

#==============================================================================
# Channel heights
#==============================================================================
# T1N: tracks between the bank and the tier-1 NMOS row
set i 0
foreach slot {{B HOLD S1P S1M DM} {A OUTB} {ENB OUT} {DP} {CLK_RAW} {HOLDB HOLDS M}
              {VD} {xn2} {E} {VA} {VSSA}} {
    foreach net $slot { set Y(T1N,$net) [expr {130.8 + 0.7 * $i}] }
    incr i
}
set YN1 138.4
# G1: gate channel of tier 1
set i 0
foreach slot {{ENA HOLDB} {A ENB E OUTB} {HOLD} {HOLDS} {CO} {OUT}} {
    foreach net $slot { set Y(G1,$net) [expr {141.4 + 0.7 * $i}] }
    incr i
}
set YP1 152.0
# T1P: tracks above the tier-1 PMOS row
set i 0
foreach slot {{VDDA} {VA VD} {B ENB HOLDB OUT E OUTB M} {HOLDS xp2 CLK_RAW DP} {VSSA}} {
    foreach net $slot { set Y(T1P,$net) [expr {152.6 + 0.7 * $i}] }
    incr i
}
# T2N: tracks below the tier-2 NMOS row
set i 0
foreach slot {{S1P} {SN1 SN2} {S1M} {VB2} {CO} {VSSA}} {
    foreach net $slot { set Y(T2N,$net) [expr {156.1 + 0.7 * $i}] }
    incr i
}
set YN2 160.2
set i 0
foreach slot {{DP T1} {S1P} {DM} {S1M} {VB2}} {
    foreach net $slot { set Y(T2G,$net) [expr {165.2 + 0.7 * $i}] }
    incr i
}
set YP2 172.6
set i 0
foreach slot {{VD} {S1P} {VB2 SP2} {S1M CO}} {
    foreach net $slot { set Y(T2P,$net) [expr {173.2 + 0.7 * $i}] }
    incr i
}
set YTOP 175.9

#---- bank ends to the T1N tracks ----
proc rstub {k net} {
    set x [xs $k]
    set y [ty T1N $net]
    w metal1 $net [expr {$x - 0.13}] 128.6 [expr {$x + 0.13}] [expr {$y + 0.1}]
    via $net 1 2 $x $y
    on T1N $net $x
}
foreach {k net} {0 B 15 A 16 ENB 23 HOLD 24 S1P 25 OUTB 34 M 35 S1M 36 VD 39 DP 40 DM 44 DM} { rstub $k $net }
# bank ring to the VSSA track
foreach x {2.5 12.2 44.57} {
    via VSSA 0 1 $x 129.9
    vb metal1 VSSA $x 129.9 [ty T1N VSSA]
    via VSSA 1 2 $x [ty T1N VSSA]
    on T1N VSSA $x
}
# bottom ends: T1, M and OUT on met2 to the lines at the right edge
set XOUT 47.0; set XSH 47.9; set XM 48.8; set XT1 49.7; set XHOLD 50.6; set XVD 51.5; set XVA 52.4
foreach {k net y xl} [list 24 T1 1.2 $XT1 39 M 1.9 $XM 52 OUT 2.6 $XOUT] {
    via $net 1 2 [xs $k] $y
    hb metal2 $net $y [expr {[xs $k] - 0.22}] [expr {$xl + 0.24}] 0.24
    via $net 2 3 $xl $y
}
via T1 1 2 [xs 35] 1.2

#==============================================================================
# Tier 1
#==============================================================================
# Rings of neighbours share their strip (pitch l + 1.43); each row is centred.
set YN [expr {$YN1 + 1.215}]
set YP [expr {$YP1 - 3.24}]
# NMOS row: dummy, N1A, N1B, dummy | enable and clamps | logic
nrow xdn1 nfet_01v8 2.3 1 0.5
nrow xn1a nfet_01v8 4.23 1 0.5
nrow xn1b nfet_01v8 6.16 1 0.5
nrow xdn2 nfet_01v8 8.09 1 0.5
nrow xmen nfet_01v8 14.45 0.5 0.5
nrow xka  nfet_01v8 16.38 0.42 0.5
nrow xkd  nfet_01v8 18.31 0.42 0.5
nrow xkaa nfet_01v8 20.24 0.42 0.5
nrow xn6  nfet_01v8 22.17 0.42 0.5
nrow xnhb nfet_01v8 23.925 1 0.15
nrow xnhs nfet_01v8 26.355 0.42 0.15
nrow xn3h nfet_01v8 27.935 0.42 0.15
nrow xn3  nfet_01v8 29.515 0.42 0.15
nrow xn2f nfet_01v8 31.095 1 0.15
nrow xn2b nfet_01v8 32.675 0.42 0.15
nrow xn2a nfet_01v8 34.255 0.42 0.15
nrow xn7  nfet_01v8 35.835 0.42 0.15
nrow xn5  nfet_01v8 37.415 0.84 0.15
nrow xn8  nfet_01v8 38.995 0.42 0.15
nrow xswn nfet_01v8_lvt 40.575 1 0.15
# PMOS row: dummy, P1A, P1B, dummy (VA) | XMEP, headers (VDDA) | logic (VD)
prow xdp1 pfet_01v8_lvt 2.3 1.25 0.5
prow xp1a pfet_01v8_lvt 4.23 1.25 0.5
prow xp1b pfet_01v8_lvt 6.16 1.25 0.5
prow xdp2 pfet_01v8_lvt 8.09 1.25 0.5
prow xmep pfet_01v8 14.45 1 0.5
prow xha  pfet_01v8 16.775 10 0.5 2
prow xhd  pfet_01v8 19.495 10 0.5 2
prow xphb pfet_01v8 24.35 0.42 1
prow xphs pfet_01v8 26.355 1 0.15
prow xp3h pfet_01v8 27.935 2 0.15
prow xp3  pfet_01v8 29.515 2 0.15
prow xp2f pfet_01v8_lvt 31.195 1 0.35
prow xp2b pfet_01v8_lvt 32.975 0.42 0.35
prow xp2a pfet_01v8_lvt 34.755 0.42 0.35
prow xp7  pfet_01v8 36.435 1 0.15
prow xp5  pfet_01v8 38.015 4 0.15
prow xp8  pfet_01v8 39.595 4 0.15
prow xswp pfet_01v8_lvt 41.275 1 0.35

dummy xdn1 VSSA; dummy xdn2 VSSA
dummy xdp1 VA;   dummy xdp2 VA

# NMOS gates to the gate channel
foreach {name gn} {
    xn1a A      xn1b A      xmen ENA    xka ENB     xkd ENB     xkaa ENB    xn6 ENB
    xnhb HOLD   xnhs HOLDB  xn3h HOLD   xn3 E       xn2f E      xn2b CO     xn2a CO
    xn7 OUT     xn5 OUTB    xn8 HOLD    xswn HOLDS} {
    gate $name G1 $gn
}
foreach {name side net} {
    xn1a L VSSA xn1a R B  xn1b L B  xn1b R VSSA
    xmen L VSSA xmen R ENB  xka L VSSA xka R VA  xkd L VSSA xkd R VD  xkaa L VSSA xkaa R A
    xn6 L VSSA xn6 R CLK_RAW
    xnhb L VSSA xnhb R HOLDB  xnhs L VSSA xnhs R HOLDS  xn3h L VSSA xn3h R OUT  xn3 R VSSA
    xn2f L xn2 xn2f R VD  xn2b L xn2 xn2b R E  xn2a L xn2 xn2a R VSSA
    xn7 L VSSA xn7 R OUTB  xn5 L VSSA xn5 R CLK_RAW  xn8 R VSSA  xswn L M xswn R DP} {
    stub $name $side T1N $net
}
jump xn3h xn3 OUT
jump xn5 xn8 CLK_RAW
# (on a ring whose neighbour at that side is not taller: a taller ring's strip
# would pass the contact's li pad too close)
foreach {name side} {xdn1 L xdn2 R xmen L xkd L xn6 L xnhs L xn3h L xn2a R xswn R} {
    rtap $name $side T1N VSSA
}

# PMOS gates
foreach {name gn} {
    xp1a A      xp1b A      xmep ENA    xha ENB     xhd ENB     xphb HOLD   xphs HOLDB
    xp3h HOLD   xp3 E       xp2f E      xp2b CO     xp2a CO     xp7 OUT     xp5 OUTB
    xp8 HOLD    xswp HOLDB} {
    gate $name G1 $gn
}
foreach {name side net} {
    xp1a L VA xp1a R B  xp1b L B xp1b R VA
    xmep L VDDA xmep R ENB  xha L VDDA xha M VA xha R VDDA  xhd L VDDA xhd M VD xhd R VDDA
    xphb L VD xphb R HOLDB  xphs L VD xphs R HOLDS  xp3h L VD  xp3 R OUT
    xp2f L VSSA xp2f R xp2  xp2b R E  xp2a L xp2 xp2a R VD
    xp7 L VD xp7 R OUTB  xp5 L CLK_RAW  xp8 R VD  xswp L M xswp R DP} {
    stub $name $side T1P $net
}
jump xp3h xp3 o3
jump xp2f xp2b xp2
jump xp5 xp8 ck1
foreach {name side net} {xdp1 L VA xdp2 R VA xmep L VDDA xhd R VDDA
                         xphb L VD xp3h L VD xp2a L VD xswp R VD} {
    rtap $name $side T1P $net
}
# one n-well for each group (no notches between devices of unequal height)
foreach {x1 x2} {0.82 11.07 13.22 21.12 22.87 42.43} {
    paint_um nwell $x1 [g [expr {$YP - 3.42}]] $x2 [g [expr {$YP1 + 0.18}]]
}

# risers of tier 1
riser VSSA 0.4 [ty T1N VSSA] [ty T2N VSSA] T1N T2N
riser A 3.5 123.5 [ty G1 A] T1N G1
riser B 9.5 123.5 [ty T1P B] T1N T1P
riser ENB 15.7 [ty T1N ENB] [ty T1P ENB] T1N G1 T1P
riser VA 17.02 [ty T1N VA] [ty T1P VA] T1N T1P
riser VD 19.6 [ty T1N VD] [ty T1P VD] T1N T1P
riser HOLD 20.915 [ty T1N HOLD] [ty G1 HOLD] T1N G1
riser S1P 21.745 [ty T1N S1P] [ty T2P S1P] T1N T2N T2G T2P
riser S1M 30.875 [ty T1N S1M] [ty T2P S1M] T1N T2N T2G T2P
riser DP 24.0 124.9 [ty T2G DP] T1N T2G
riser DM 35.025 124.9 [ty T2G DM] T1N T2G
riser HOLDB 25.8 [ty T1N HOLDB] [ty T1P HOLDB] T1N G1 T1P
riser HOLDS 26.82 [ty T1N HOLDS] [ty T1P HOLDS] T1N G1 T1P
riser OUT 28.4 [ty T1N OUT] [ty T1P OUT] T1N G1 T1P
riser VSSA 31.9 [ty T1N VSSA] [ty T1P VSSA] T1N T1P
riser E 33.14 [ty T1N E] [ty T1P E] T1N G1 T1P
riser OUTB 36.3 [ty T1N OUTB] [ty T1P OUTB] T1N G1 T1P
riser CO 37.2 [ty G1 CO] [ty T2P CO] G1 T2N T2P
riser CLK_RAW 38.5 [ty T1N CLK_RAW] [ty T1P CLK_RAW] T1N T1P
riser M 40.71 [ty T1N M] [ty T1P M] T1N T1P
riser DP 41.84 [ty T1N DP] [ty T1P DP] T1N T1P

#==============================================================================
# Tier 2: comparator
#==============================================================================
set YN [expr {$YN2 + 2.215}]
set YP [expr {$YP2 - 1.99}]
nrow xdn3 nfet_01v8 11.3 3 1
nrow xq1a nfet_01v8 13.73 3 1
nrow xq2a nfet_01v8 16.16 3 1
nrow xq2b nfet_01v8 18.59 3 1
nrow xq1b nfet_01v8 21.02 3 1
nrow xdn4 nfet_01v8 23.45 3 1
nrow xq6  nfet_01v8 25.88 2 1
nrow xdc1 nfet_01v8_lvt 27.885 0.42 0.15
nrow xdc2 nfet_01v8_lvt 29.465 0.42 0.15
nrow xq7  nfet_01v8 34.88 1 1
nrow xq8  nfet_01v8 37.31 1 1
nrow xq12 nfet_01v8 39.49 2 0.5
prow xdp3 pfet_01v8_lvt 3.8 1 4
prow xq3a pfet_01v8_lvt 9.23 1 4
prow xq4a pfet_01v8_lvt 14.66 1 4
prow xq4b pfet_01v8_lvt 20.09 1 4
prow xq3b pfet_01v8_lvt 25.52 1 4
prow xdp4 pfet_01v8_lvt 30.95 1 4
prow xq9  pfet_01v8_lvt 34.88 1.25 1
prow xq10 pfet_01v8_lvt 37.31 1.25 1
prow xq11 pfet_01v8_lvt 39.49 2.5 0.5
dummy xdn3 VSSA; dummy xdn4 VSSA
dummy xdp3 VD;   dummy xdp4 VD

foreach {name side net} {
    xq1a L S1P xq1a R SN1  xq2a R S1M  xq2b R SN1  xq1b R S1P
    xq6 L SN1 xq6 R VSSA  xdc1 L S1P xdc1 R S1M  xdc2 R S1P
    xq7 L VB2 xq7 R SN2  xq8 R CO  xq12 L VSSA xq12 R SN2} {
    stub $name $side T2N $net
}
jump xq1a xq2a SN1
jump xq2a xq2b S1M
jump xq2b xq1b SN1
jump xdc1 xdc2 S1M
jump xq7 xq8 SN2
foreach {name side} {xdn3 L xdn4 R xq6 R xdc2 R xq7 L xq12 R} { rtap $name $side T2N VSSA }
foreach {name gn} {xq1a DP xq1b DP xq2a DM xq2b DM xdc1 S1P xdc2 S1M} { gate $name T2G $gn }

foreach {name side net} {
    xq3a L VD xq3a R S1P  xq4a L S1M xq4a R VD  xq4b R S1M  xq3b L S1P xq3b R VD
    xq9 L VB2 xq9 R SP2  xq10 R CO  xq11 L SP2 xq11 R VD} {
    stub $name $side T2P $net
}
jump xq4a xq4b VD
jump xq9 xq10 SP2
foreach {name side} {xdp3 L xdp4 L xq9 L xq11 R} { rtap $name $side T2P VD }
# load gates: one T1 bar along the row, joined to Q6's gate below it
set gl [gt xq3a]; set gr [gt xq3b]
w metal1 T1 [lindex $gl 0] [lindex $gl 1] [lindex $gr 2] [lindex $gl 3]
set g6 [gt xq6]
vb metal1 T1 25.88 [lindex $g6 1] [lindex $gl 3]
via T1 1 2 25.88 [ty T2G T1]
on T2G T1 25.88
# Q7/Q9, Q8/Q10, Q12/Q11: one gate line each column
foreach {n p net} {xq7 xq9 S1P xq8 xq10 S1M xq12 xq11 VB2} {
    set gn [gt $n]; set gp [gt $p]
    set x [expr {([lindex $gn 0] + [lindex $gn 2]) / 2.0}]
    vb metal1 $net $x [lindex $gn 1] [lindex $gp 3]
    via $net 1 2 $x [ty T2G $net]; on T2G $net $x
}
paint_um nwell 0.82 [g [expr {$YP - 2.17}]] 40.72 [g [expr {$YP2 + 0.18}]]
riser VB2 33.5 [ty T2N VB2] [ty T2P VB2] T2N T2G T2P

#==============================================================================
# Lines along the right edge (met3), bottom to top
#==============================================================================
vb metal3 OUT $XOUT 2.35 [ty T1N OUT] 0.2
via OUT 2 3 $XOUT [ty T1N OUT]; on T1N OUT $XOUT
vb metal3 M $XM 1.65 [ty T1N M] 0.2
via M 2 3 $XM [ty T1N M]; on T1N M $XM
vb metal3 T1 $XT1 0.95 [ty T2G T1] 0.2
via T1 2 3 $XT1 [ty T2G T1]; on T2G T1 $XT1
vb metal3 HOLD $XHOLD 107.7 [ty G1 HOLD] 0.2
via HOLD 2 3 $XHOLD [ty G1 HOLD]; on G1 HOLD $XHOLD
vb metal3 VD $XVD 105.7 [ty T2P VD] 0.2
foreach ch {T1P T2P} { via VD 2 3 $XVD [ty $ch VD]; on $ch VD $XVD }
# a VSSA line between OUT and M (OUT's edges kept off M)
vb metal3 VSSA $XSH 3.0 [ty T1N VSSA] 0.2
via VSSA 2 3 $XSH [ty T1N VSSA]; on T1N VSSA $XSH
vb metal3 VA $XVA 106.7 [ty T1N VA] 0.2
via VA 2 3 $XVA [ty T1N VA]; on T1N VA $XVA
# CLK_RAW to the right edge
on T1N CLK_RAW 52.9

#==============================================================================
# MIM capacitors over the bank
#==============================================================================
# plate (met3) of a MIM of side s centred at cx, cy: cx -/+ (s/2 + 0.93), cy -/+ (s/2 + 0.2)
# capm: cx - s/2 - 0.73 .. cx + s/2 - 0.73; top plate (met4): cx - s/2 - 0.535 .. cx + s/2 - 0.925,
# cy -/+ (s/2 - 0.195); bottom-plate strip (met4): cx + s/2 + 0.43 .. cx + s/2 + 0.91
proc mim {name s cx cy top bot} {
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $s l $s
}
# top row: XCC (XG over A), XCF (A over B), XCI (DP over B), XCDM (DM), XCB (DM over OUT)
mim xcc 4.3 3.88 121.15 XG A
mim xcf 2.45 10.63 122.075 A B
mim xci 12  19.99 117.3 DP B
mim xcb 3.6 42.23 121.5 DM OUT
mim xcdm 8 33.33 119.3 DM VSSA
# lower rows on one VSSA sheet: XCH, XCVA, XCVD; XCM
mim xch  16 10.13 94.8 HOLD VSSA
mim xcva 10 25.93 97.8 VA VSSA
mim xcvd 10 38.93 97.8 VD VSSA
mim xcm  10 7.13 75.8 M VSSA
w metal3 VSSA 0.9 69.5 45.6 104.0
foreach y {72.0 88.0 100.0} {
    via VSSA 0 3 1.085 $y
    via VSSA 0 3 45.725 $y
}
# XG: XCC's top plate to the left edge
w metal4 XG -0.5 120.9 1.6 121.4
# A: riser to XCC's plate; via3 and met4 to XCF's top plate
via A 3 4 3.5 125.5
w metal4 A 3.3 125.3 10.83 125.7
w metal4 A 10.43 122.6 10.83 125.7
# B: riser to XCF's plate (XCF and XCI plates touch)
w metal3 B 12.0 120.1 14.2 123.5
# DP: riser end, via3 and met4 to XCI's top plate
via DP 3 4 24.0 125.2
w metal4 DP 23.8 122.6 24.2 125.2
# OUT line to XCB's plate
w metal3 OUT 44.8 121.2 [expr {$XOUT + 0.2}] 121.8
# DM: riser end over XCDM, met4 to XCDM's and XCB's top plates; XCDM's plate
# down to the VSSA sheet
via DM 3 4 35.025 125.2
w metal4 DM 34.825 122.6 35.225 125.2
w metal4 DM 34.825 125.0 41.7 125.4
w metal4 DM 41.3 122.6 41.7 125.4
w metal3 VSSA 28.6 103.5 29.4 115.3
# feeders of the lower rows (met4), the farther the higher: via3 on the line at xl,
# met4 across at y to the plate's x, then down to the plate at yp
proc feeder {net xl y xp yp} {
    via $net 3 4 $xl $y
    w metal4 $net $xp [expr {$y - 0.2}] $xl [expr {$y + 0.2}]
    w metal4 $net $xp $yp [expr {$xp + 0.4}] [expr {$y + 0.2}]
}
feeder HOLD $XHOLD 108.0  9.93 102.2
feeder VA   $XVA   107.0 25.73 102.2
feeder VD   $XVD   106.0 38.73 102.2
feeder M    $XM     84.5  6.93  80.2

#==============================================================================
# tracks and ports
#==============================================================================
on G1 ENA -0.5
on T1P VDDA -0.5
on T1N VSSA -0.5
paint_tracks

port_um VSSA    metal2 -0.5 [g [expr {[ty T1N VSSA] - 0.15}]] 0.0 [g [expr {[ty T1N VSSA] + 0.15}]]
port_um VDDA    metal2 -0.5 [g [expr {[ty T1P VDDA] - 0.15}]] 0.0 [g [expr {[ty T1P VDDA] + 0.15}]]
port_um ENA     metal2 -0.5 [g [expr {[ty G1 ENA] - 0.15}]] 0.0 [g [expr {[ty G1 ENA] + 0.15}]]
port_um XG      metal4 -0.5 120.9 0.0 121.4
port_um CLK_RAW metal2 52.6 [g [expr {[ty T1N CLK_RAW] - 0.15}]] 53.15 [g [expr {[ty T1N CLK_RAW] + 0.15}]]

finish santos_buf
