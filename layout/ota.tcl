# ota: the two-stage Miller OTA of sievetrimref, drawn in Magic (batch, run in build/layout/ by
# `make build/layout/ota.gds`). Devices come from the kit's generators (magic::gencell); wires and
# vias are painted here. Writes ota.gds only (nothing under PDK_ROOT).
#
# Floorplan, bottom to top, with a spine of vertical metal-2 columns on the left (one a net that
# leaves its block; ports are labelled on them):
#   N1   NMOS bias, second stage, EQ and Cc switches, and the ramp mirrors in a line
#        (dummy MX MY MY2 MX2 dummy); every row has tap strips below and above, a metal-3 channel
#        over them
#   L2   NMOS load, lower row  B A A B between dummies  (MLA/MLB units drawn as two W4.5 halves each:
#   L1   NMOS load, upper row  A B B A between dummies   LVS merges them back to W18 a side)
#   PAIR lvt PMOS pair in its own n-well NW: upper row A B B A, lower row B A A B (units of W500,
#        20 fingers of 25 um, as the schematic's nf=20), nf=2 dummies at each row end tied to NW,
#        the NW follower MFW beside it; n-tap strips above and below each row tie the well to NW
#   P1   PMOS tail (MT/MTC), PB mirror, PB2 diodes, MNW, MPC, second-stage load M6, just above the
#        pair (VDDA well)
#   P2   the short PMOS: PG-family units MB, PC diode, CR switch MSR, ramp biases MBX, MBX2
#   CAP  RZ, then Cc as two columns of three MIM units (CC_1..6), the replica group CR_1..6 alike
#        to its right
# Left of the spine: the antenna diodes of CMP, CMPB and EQ
# Every device terminal rises in metal 2 to a metal-3 track in the channel above its row; a track
# whose net leaves the row runs left to that net's spine column (0.8 um pitch). The MIM groups join
# in metal 3 (bottom plates) and metal 4 (top plates).

set cell ota
file delete -force ${cell}.mag
load $cell
snap internal
drc off

# ------------------------------------------------------------------ basic painting (um)
proc U {v} { return [expr {int(round($v * 200.0))}] }
proc pr {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [U $x1] [U $y1] [U $x2] [U $y2]
    paint $layer
}
proc v1 {x y} {
    pr metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    pr metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    pr via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    pr metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pr metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pr via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
    pr metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    pr metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pr via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ------------------------------------------------------------------ devices
# Place a generated device with its bounding box's lower left at (x, y); return
# {cx cy width height x1 y1 x2 y2} in um (cx, cy: the device's centre, its own origin).
proc dev {name type x y args} {
    select clear
    box values [U $x] [U $y] [U $x] [U $y]
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {($x1 + $x2) % 2 || ($y1 + $y2) % 2} { puts "Warning: $name centre off grid" }
    return [list [expr {($x1+$x2)/400.0}] [expr {($y1+$y2)/400.0}] [expr {($x2-$x1)/200.0}] \
                [expr {($y2-$y1)/200.0}] [expr {$x1/200.0}] [expr {$y1/200.0}] [expr {$x2/200.0}] [expr {$y2/200.0}]]
}

# ------------------------------------------------------------------ spine, channels, stubs
# Column order: OUT first, beside VSSA only, and TRIMP between two quiet bias columns: side by side
# over the cell's height OUT and TRIMP coupled 16 fF across the second stage (now 6 fF); the release
# kick at ff_hot, code 0, fell from 6.72 to 6.39 mV with it, the rest being OUT's node capacitance
# (doc/failures.md)
set SPINE {OUT VSSA VDDA PG INP INN CMP CMPB EQ NB TRIMP NCAS TRIMN PB PB2 PC TAIL NW VBC CCF CRF X X2 NZ}
set SX0 0.0
set i 0
foreach n $SPINE { set spx($n) [expr {$SX0 + 0.8*$i}]; set spy($n) {}; incr i }
set XB [expr {$SX0 + 0.8*[llength $SPINE] + 2.0}]   ;# blocks start here

proc insp {n} { global spx; return [info exists spx($n)] }
# m1 line from (x, y) left to the net's column
proc sp_m1 {n x y} {
    global spx spy
    pr metal1 $spx($n) [expr {$y-0.2}] $x [expr {$y+0.2}]
    v1 $spx($n) $y
    lappend spy($n) $y
}
# m3 line from (x, y) left to the net's column
proc sp_m3 {n x y} {
    global spx spy
    pr metal3 [expr {$spx($n)-0.2}] [expr {$y-0.2}] $x [expr {$y+0.2}]
    v2 $spx($n) $y
    lappend spy($n) $y
}
# m4 line from (x, y) left to the net's column
proc sp_m4 {n x y} {
    global spx spy
    pr metal4 [expr {$spx($n)-0.2}] [expr {$y-0.2}] $x [expr {$y+0.2}]
    v3 $spx($n) $y
    v2 $spx($n) $y
    lappend spy($n) $y
}

# a channel: one metal-3 track a net, 1 um apart, from y0 up; returns the top track's y
proc chan {c y0 nets} {
    global trk
    set y $y0
    foreach n $nets { set trk($c,$n) $y; set trk($c,$n,xs) {}; set y [expr {$y+1.0}] }
    return [expr {$y - 1.0}]
}
# a metal-2 stub from a terminal at (x, y) (via1 there unless from = m2) to its net's track
proc stub {c n x y {from m1}} {
    global trk
    set yt $trk($c,$n)
    if {$from eq "m1"} { v1 $x $y }
    pr metal2 [expr {$x-0.16}] [expr {min($y,$yt)-0.16}] [expr {$x+0.16}] [expr {max($y,$yt)+0.16}]
    v2 $x $yt
    lappend trk($c,$n,xs) $x
}
proc chan_done {c} {
    global trk spx
    foreach k [array names trk $c,*,xs] {
        set n [lindex [split $k ,] 1]
        set xs $trk($k)
        if {[llength $xs] == 0} continue
        set y $trk($c,$n)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[insp $n]} {
            sp_m3 $n $x2 $y
        } else {
            pr metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
        }
    }
}

# a tap strip (n: n-tap in a well, p: p-tap on the substrate) from x1 to x2 at height y
proc tap {kind x1 x2 y} {
    if {$kind eq "n"} { set d nsubdiff; set c nsubdiffcont } else { set d psubdiff; set c psubdiffcont }
    pr $d $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    pr $c [expr {$x1+0.15}] [expr {$y-0.085}] [expr {$x2-0.15}] [expr {$y+0.085}]
    pr locali [expr {$x1+0.05}] [expr {$y-0.17}] [expr {$x2-0.05}] [expr {$y+0.17}]
    pr mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    pr metal1 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}

# Terminals of a one-finger device at centre (cx, cy): {D G S} points. jog: the drain and source
# are led 0.8 um outward in metal 1 first (gate lengths 0.15 and 0.35, where three stubs do not fit).
proc terms {type cx cy w l jog} {
    set sx [expr {$l/2.0 + 0.145}]
    set top [expr {$cy + $w/2.0}]
    # gate via on the top poly contact's metal, its pad kept 0.16 um above the diffusion
    set gy [expr {$top + 0.32}]
    if {$jog} {
        set xd [expr {$cx - $sx - 0.8}]
        set xs [expr {$cx + $sx + 0.8}]
        pr metal1 [expr {$xd-0.16}] [expr {$cy-0.16}] [expr {$cx-$sx+0.115}] [expr {$cy+0.16}]
        pr metal1 [expr {$cx+$sx-0.115}] [expr {$cy-0.16}] [expr {$xs+0.16}] [expr {$cy+0.16}]
        # the unused bottom poly contact's metal grown to the minimum area
        set by [expr {$cy - $w/2.0 - 0.32}]
        pr metal1 [expr {$cx-0.16}] [expr {$by-0.16}] [expr {$cx+0.16}] [expr {$by+0.16}]
        return [list [list $xd $cy] [list $cx $gy] [list $xs $cy]]
    }
    return [list [list [expr {$cx-$sx}] [expr {$top-0.16}]] [list $cx $gy] [list [expr {$cx+$sx}] [expr {$top-0.16}]]]
}

# A generic row: devices {name type w l {D G S} ?jog?} left to right from x0 with bottoms at yb,
# tap strips below and above (tied to the body net's column), a channel above. Returns {xend ytop rowtop}.
proc row {c kind x0 yb devs {gap 1.5}} {
    set x $x0
    set rowtop $yb
    set stubs {}
    foreach d $devs {
        lassign $d name type w l nets jog
        if {$jog eq ""} { set jog 0 }
        if {$jog} { set x [expr {$x + 1.0}] }
        lassign [dev $name $type $x $yb w $w l $l nf 1 m 1 guard 0 topc 1 botc 1] cx cy bw bh x1 y1 x2 y2
        set rowtop [expr {max($rowtop, $y2)}]
        foreach p [terms $type $cx $cy $w $l $jog] n $nets { lappend stubs [list $n {*}$p] }
        set x [expr {$x2 + $gap + ($jog ? 1.0 : 0.0)}]
    }
    set xend [expr {$x - $gap}]
    set body [expr {$kind eq "n" ? "VDDA" : "VSSA"}]
    set yt [expr {$yb - 1.2}]
    tap $kind [expr {$x0 - 0.5}] [expr {$xend + 0.5}] $yt
    sp_m1 $body [expr {$x0 - 0.5}] $yt
    set nets {}
    foreach s $stubs { set n [lindex $s 0]; if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
    # a second tap strip above the row (latch-up rules: no diffusion 15 um or more from a tap)
    set ytt [expr {$rowtop + 0.8}]
    tap $kind [expr {$x0 - 0.5}] [expr {$xend + 0.5}] $ytt
    sp_m1 $body [expr {$x0 - 0.5}] $ytt
    set ytop [chan $c [expr {$rowtop + 2.0}] $nets]
    foreach s $stubs { stub $c {*}$s }
    chan_done $c
    puts "row $c: x $x0 .. $xend, y $yb .. $rowtop, channel top $ytop"
    return [list $xend $ytop $rowtop]
}

# ------------------------------------------------------------------ N1: NMOS bias and second stage
set nf8 sky130_fd_pr__nfet_01v8
set nlv sky130_fd_pr__nfet_01v8_lvt
set pf8 sky130_fd_pr__pfet_01v8
set plv sky130_fd_pr__pfet_01v8_lvt

set y 2.0
lassign [row N1 p $XB $y [list \
    [list xMN1  $nf8 4    4    {NB NB VSSA}] \
    [list xMN2  $nf8 4    4    {XN2 NB VSSA}] \
    [list xMNC2 $nlv 20   1    {PB NCAS XN2}] \
    [list xMN3  $nf8 4    4    {XN3 NB VSSA}] \
    [list xMNC3 $nlv 20   1    {PB2 NCAS XN3}] \
    [list xMN4  $nf8 2    4    {PC NB VSSA}] \
    [list xMNCB $nf8 1    4    {NCAS NCAS VSSA}] \
    [list xMCBT $nlv 3    1    {VBC VBC NCB}] \
    [list xMCBB $nlv 0.42 3    {NCB VBC VSSA}] \
    [list xM5   $nlv 17   4    {N5 TRIMP VSSA}] \
    [list xMC   $nlv 20   1    {OUT VBC N5}] \
    [list xMEQ  $nf8 0.42 0.15 {TRIMP EQ OUT} 1] \
    [list xMSC  $nf8 0.42 0.15 {OUT CMPB CCF} 1] \
    [list xMXD1 $nf8 2    8    {VSSA VSSA VSSA}] \
    [list xMX   $nf8 2    8    {X X VSSA}] \
    [list xMY   $nf8 2    8    {TRIMP X VSSA}] \
    [list xMY2  $nf8 2    8    {TRIMN X2 VSSA}] \
    [list xMX2  $nf8 2    8    {X2 X2 VSSA}] \
    [list xMXD2 $nf8 2    8    {VSSA VSSA VSSA}] \
   ]] xe ytop
set xmax $xe

# ------------------------------------------------------------------ L2, L1: NMOS load (ABBA / BAAB)
set A {TRIMP TRIMN VSSA}
set B {TRIMN TRIMN VSSA}
set Dm {VSSA VSSA VSSA}
set y [expr {$ytop + 2.5}]
lassign [row L2 p $XB $y [list \
    [list xMLD3  $nlv 4.5 18 $Dm] [list xMLB1b $nlv 4.5 18 $B] [list xMLA1b $nlv 4.5 18 $A] \
    [list xMLA2b $nlv 4.5 18 $A] [list xMLB2b $nlv 4.5 18 $B] [list xMLD4  $nlv 4.5 18 $Dm]] 1.0] xe ytop
set xmax [expr {max($xmax,$xe)}]
set y [expr {$ytop + 2.5}]
lassign [row L1 p $XB $y [list \
    [list xMLD1  $nlv 4.5 18 $Dm] [list xMLA1a $nlv 4.5 18 $A] [list xMLB1a $nlv 4.5 18 $B] \
    [list xMLB2a $nlv 4.5 18 $B] [list xMLA2a $nlv 4.5 18 $A] [list xMLD2  $nlv 4.5 18 $Dm]] 1.0] xe ytop
set xmax [expr {max($xmax,$xe)}]

# ------------------------------------------------------------------ PAIR (own n-well NW)
# unit: lvt PMOS W25 x 20 fingers, L1; strips k = 0..20 at 1.29 um pitch: even strips TAIL (11,
# the schematic's source count), odd strips the drain (10)
set pw 25.0
set pl 1.0
set pnf 20
set pitch 1.29
set yD2 [expr {$ytop + 3.5}]
set yDtop [chan PD2 $yD2 {TRIMP TRIMN}]
set ytapB [expr {$yDtop + 1.2}]                  ;# n-tap strip right under the lower row
set yb2 [expr {$ytapB + 0.8}]

proc pair_row {r yb order gchan dchan} {
    global XB plv pw pl pnf pitch
    set x [expr {$XB + 1.0}]
    set out {}
    set i 0
    foreach u $order {
        lassign $u name side
        if {$side eq "D"} {
            lassign [dev $name $plv $x $yb w $pw l $pl nf 2 m 1 guard 0 topc 1 botc 1] cx cy bw bh x1 y1 x2 y2
        } else {
            lassign [dev $name $plv $x $yb w $pw l $pl nf $pnf m 1 guard 0 topc 1 botc 1] cx cy bw bh x1 y1 x2 y2
        }
        lappend out [list $name $side $cx $cy $x1 $y1 $x2 $y2]
        set x [expr {$x2 + 1.0}]
    }
    return $out
}

set ord2 {{xMID3 D} {xMIB3 B} {xMIA3 A} {xMIA4 A} {xMIB4 B} {xMID4 D}}
set ord1 {{xMID1 D} {xMIA1 A} {xMIB1 B} {xMIB2 B} {xMIA2 A} {xMID2 D}}
set r2 [pair_row 2 $yb2 $ord2 PG2 PD2]
set uh [expr {[lindex $r2 1 7] - [lindex $r2 1 5]}]
set yr2top [expr {$yb2 + $uh}]
set ytapM2 [expr {$yr2top + 0.8}]                ;# n-taps right over the lower row
set yGtop [chan PG2 [expr {$ytapM2 + 1.2}] {INP INN}]
set yDtop1 [chan PD1 [expr {$yGtop + 1.0}] {TRIMP TRIMN}]
set ytapM1 [expr {$yDtop1 + 1.2}]                ;# and right under the upper row
set yb1 [expr {$ytapM1 + 0.8}]
set r1 [pair_row 1 $yb1 $ord1 PG1 PD1]
set yr1top [expr {$yb1 + $uh}]
set ytapT [expr {$yr1top + 0.8}]
set yG1 [chan PG1 [expr {$ytapT + 1.2}] {INP INN VSSA NW}]

proc pair_wire {units gchan dchan ytap} {
    global pw pitch pnf
    set xl 1e9; set xr -1e9
    foreach u $units {
        lassign $u name side cx cy x1 y1 x2 y2
        set xl [expr {min($xl,$x1)}]; set xr [expr {max($xr,$x2)}]
        set yT [expr {$cy + $pw/2.0 - 0.8}]
        if {$side eq "D"} {
            # dummy: one metal-1 plate over strips and gate pads (D = G = S), down or up to the tap
            pr metal1 $x1 [expr {min($y1,$ytap)}] $x2 [expr {max($y2,$ytap)}]
            continue
        }
        set net [expr {$side eq "A" ? "INP" : "INN"}]
        set dnet [expr {$side eq "A" ? "TRIMP" : "TRIMN"}]
        set yD [expr {$cy - $pw/2.0 + 0.8}]
        for {set k 0} {$k <= $pnf} {incr k} {
            set xk [expr {$cx + ($k - $pnf/2) * $pitch}]
            if {$k % 2 == 0} { v1 $xk $yT } else { v1 $xk $yD }
        }
        # drain bar and its stub down to the drain channel
        set xa [expr {$cx - ($pnf/2 - 1) * $pitch - 0.2}]
        set xb [expr {$cx + ($pnf/2 - 1) * $pitch + 0.2}]
        pr metal2 $xa [expr {$yD-0.2}] $xb [expr {$yD+0.2}]
        stub $dchan $dnet $cx $yD m2
        # gate bar over the top poly contacts, stub up to the gate channel
        set yg [expr {$cy + $pw/2.0 + 0.32}]
        set xg [expr {($pnf/2.0 - 0.5) * $pitch + 0.48}]
        pr metal1 [expr {$cx-$xg}] [expr {$yg-0.115}] [expr {$cx+$xg}] [expr {$yg+0.115}]
        stub $gchan $net $cx $yg
    }
    # TAIL bar across the row, to the spine
    lassign [lindex $units 1] name side cx cy
    set yT [expr {$cy + $pw/2.0 - 0.8}]
    pr metal2 [expr {$xl-0.6}] [expr {$yT-0.2}] [expr {$xr-0.2}] [expr {$yT+0.2}]
    v2 [expr {$xl-0.4}] $yT
    sp_m3 TAIL [expr {$xl-0.4}] $yT
    return [list $xl $xr]
}
lassign [pair_wire $r2 PG2 PD2 $ytapB] xl2 xr2
lassign [pair_wire $r1 PG1 PD1 $ytapT] xl1 xr1

# NW follower MFW (body and source NW) at the upper row's right end, top level with the units
set mw 4.0
lassign [dev xMFW $plv [expr {$xr1 + 1.5}] [expr {$yr1top - $mw - 1.0}] w $mw l 1 nf 1 m 1 guard 0 topc 1 botc 1] \
    cx cy bw bh x1 y1 x2 y2
foreach p [terms $plv $cx $cy $mw 1.0 0] n {VSSA INN NW} { stub PG1 $n {*}$p }
set xpr [expr {max($x2, $xr2) + 1.0}]
chan_done PD2
chan_done PG2
chan_done PD1
chan_done PG1
foreach yt [list $ytapB $ytapM2 $ytapM1 $ytapT] {
    tap n [expr {$XB + 0.2}] $xpr $yt
    sp_m1 NW [expr {$XB + 0.2}] $yt
}
pr nwell [expr {$XB - 0.6}] [expr {$ytapB - 0.8}] [expr {$xpr + 1.0}] [expr {$ytapT + 0.8}]
set xmax [expr {max($xmax,$xpr)}]

# ------------------------------------------------------------------ P1, P2: PMOS in the VDDA well
set yP0 [expr {$yG1 + 3.5}]
set y [expr {$yP0 + 1.7}]
lassign [row P1 n $XB $y [list \
    [list xMPBB1 $pf8 16 2 {PB2 PB2 VDDA}] [list xMPBB2 $pf8 16 2 {PB2 PB2 VDDA}] \
    [list xMPC   $pf8 16 2 {VBC PB2 VDDA}] [list xMNW   $pf8 16 2 {NW PB VDDA}] \
    [list xMTC1  $pf8 16 1 {TAIL PC TS}]   [list xMT1   $pf8 16 2 {TS PB VDDA}] \
    [list xMTC2  $pf8 16 1 {TAIL PC TS}]   [list xMT2   $pf8 16 2 {TS PB VDDA}] \
    [list xMPBC1 $pf8 16 1 {PB PC PS}]     [list xMPB1  $pf8 16 2 {PS PB VDDA}] \
    [list xMT3   $pf8 16 2 {TS PB VDDA}]   [list xMTC3  $pf8 16 1 {TAIL PC TS}] \
    [list xMPB2  $pf8 16 2 {PS PB VDDA}]   [list xMPBC2 $pf8 16 1 {PB PC PS}] \
    [list xMT4   $pf8 16 2 {TS PB VDDA}]   [list xMTC4  $pf8 16 1 {TAIL PC TS}] \
    [list xMT5   $pf8 16 2 {TS PB VDDA}]   [list xMTC5  $pf8 16 1 {TAIL PC TS}] \
    [list xM6_1 $pf8 16 2 {OUT PB2 VDDA}] [list xM6_2 $pf8 16 2 {OUT PB2 VDDA}] \
    [list xM6_3 $pf8 16 2 {OUT PB2 VDDA}] [list xM6_4 $pf8 16 2 {OUT PB2 VDDA}] \
    [list xM6_5 $pf8 16 2 {OUT PB2 VDDA}] [list xM6_6 $pf8 16 2 {OUT PB2 VDDA}] \
    [list xM6_7 $pf8 16 2 {OUT PB2 VDDA}] \
   ]] xe1 ytop1 rt1
set y [expr {$ytop1 + 2.5}]
lassign [row P2 n $XB $y [list \
    [list xMB1 $pf8 4 16 {NB PG VDDA}] [list xMB2 $pf8 4 16 {NB PG VDDA}] \
    [list xMB3 $pf8 4 16 {NCAS PG VDDA}] [list xMPCB $pf8 1 6 {PC PC VDDA}] \
    [list xMSR $pf8 0.42 0.35 {CRF CMP VDDA} 1] \
    [list xMBX $pf8 1 16 {X PG VDDA}] [list xMBX2 $pf8 1 16 {X2 PG VDDA}] \
   ]] xe2 ytop2 rt2
set xmx [expr {max($xe1,$xe2)}]
pr nwell [expr {$XB - 1.5}] [expr {$yP0}] [expr {$xe1 + 1.5}] [expr {$rt1 + 1.4}]
pr nwell [expr {$XB - 1.5}] [expr {$ytop1 + 2.5 - 1.7}] [expr {$xe2 + 1.5}] [expr {$rt2 + 1.4}]
set xmax [expr {max($xmax,$xmx)}]

# ------------------------------------------------------------------ CAP: RZ, Cc and CR (2x3 MIM each)
set yC0 [expr {$ytop2 + 3.0}]
# RZ: res_high_po 0.35 x 100, straight, its guard ring (p-tap, metal 1 on both sides) to VSSA
set rzl 100.0
lassign [dev xRZ sky130_fd_pr__res_high_po_0p35 [expr {$XB + 1.0}] $yC0 w 0.35 l $rzl m 1 nx 1 \
    guard 1 viagl 100 viagr 100] rcx rcy rbw rbh rx1 ry1 rx2 ry2
set yRt [expr {$rcy + $rzl/2.0 + 1.0}]
set yRb [expr {$rcy - $rzl/2.0 - 1.0}]
sp_m1 VSSA [expr {$rcx - 0.74}] $rcy
# bottom end to TRIMP
v1 $rcx $yRb
v2 $rcx $yRb
sp_m3 TRIMP $rcx $yRb
# top end (NZ) in metal 3 to its column, which also takes the Cc group's bottom plate
v1 $rcx $yRt
v2 $rcx $yRt
sp_m3 NZ $rcx $yRt

# MIM unit geometry about its centre (from the generator, 27.3 x 27.3): metal-3 plate +-14.58 x
# +-13.85; top plate (metal 4) x -14.185..12.725, y +-13.455; bottom-plate contact strip (metal 4)
# x 14.08..14.56.
proc mim {name x y} {
    return [dev $name sky130_fd_pr__cap_mim_m3_1 $x $y w 27.3 l 27.3 m 1 nx 1 ny 1]
}
# a group of two columns with its lower left at (x, y), units named row by row from the bottom
# (left, right): bottom plates joined in metal 3, top plates in metal 4 (vertical bridges in each
# column, a U du above the group); returns {x2 ybot ytop xleft yu}
proc mimgroup {names x y du} {
    set g 1.2
    set rows {}
    set yr $y
    foreach {nl nr} $names {
        set cl [mim $nl $x $yr]
        set cr [mim $nr [expr {[lindex $cl 6] + $g}] $yr]
        lappend rows [list $cl $cr]
        set yr [expr {[lindex $cl 7] + $g}]
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 1]
    set yu [expr {[lindex $last 7] + $du}]
    # bottom plates: fill the gaps in metal 3
    pr metal3 [lindex $first 4] [lindex $first 5] [lindex $last 6] [lindex $last 7]
    foreach col {0 1} {
        set cx [lindex $rows 0 $col 0]
        for {set r 0} {$r < [llength $rows] - 1} {incr r} {
            set lo [lindex $rows $r $col 1]
            set hi [lindex $rows [expr {$r + 1}] $col 1]
            pr metal4 [expr {$cx - 12.0}] [expr {$lo + 13.0}] [expr {$cx + 10.0}] [expr {$hi - 13.0}]
        }
        pr metal4 [expr {$cx - 12.0}] [expr {[lindex $rows end $col 1] + 13.0}] [expr {$cx + 10.0}] [expr {$yu + 0.75}]
    }
    pr metal4 [expr {[lindex $rows end 0 0] - 12.0}] [expr {$yu - 0.75}] [expr {[lindex $rows end 1 0] + 10.0}] [expr {$yu + 0.75}]
    return [list [lindex $last 6] [lindex $first 5] [lindex $last 7] [lindex $first 4] $yu]
}
set xCC [expr {$XB + 6.0}]
set yCCb [expr {$yRb + 3.5}]
lassign [mimgroup {xCC_1 xCC_2 xCC_3 xCC_4 xCC_5 xCC_6} $xCC $yCCb 1.5] \
    xCCe yCCbot yCCtop xCCl yU
# The floating plate in CMP (CCF) is the top plate, metal 4, whose capacitance to the substrate is
# small (17 fF extracted for four units, 59 as the bottom plate); the bottom plate (metal 3) is NZ,
# which RZ drives at all times. It was tried against the release kick, which it did not move
# (doc/failures.md); it stays as the plate that floats should carry the least stray charge.
# CCF: the U of the Cc group's top plates to the spine in metal 4
sp_m4 CCF [expr {$xCC + 3.0}] $yU
# NZ: the Cc group's bottom plate to the spine
sp_m3 NZ $xCCl [expr {($yCCbot + $yCCtop) / 2.0}]
set xmax [expr {max($xmax, $xCCe)}]

# The replica group CR_1..6 right of Cc: its top plates (CRF, switched to VDDA by MSR in row P2,
# floating in CMP as CCF does) by a U above Cc's, its bottom plate (X, the ramp mirror's diode MX
# in row N1) under the Cc group, both to the spine.
set xCR [expr {$xCCe + 3.0}]
lassign [mimgroup {xCR_1 xCR_2 xCR_3 xCR_4 xCR_5 xCR_6} $xCR $yCCb 4.0] \
    xCRe yCRbot yCRtop xCRl yU2
sp_m4 CRF [expr {$xCR + 3.0}] $yU2
# bottom plate: metal 3 down from the group and left under the Cc group to the spine
set yTN [expr {$yCCbot - 2.0}]
pr metal3 $xCRl $yTN [expr {$xCRl + 2.0}] $yCRbot
sp_m3 X [expr {$xCRl + 2.0}] [expr {$yTN + 0.2}]
set xmax [expr {max($xmax, $xCRe)}]
set ytopall [expr {$yU2 + 1.0}]

# ------------------------------------------------------------------ antenna diodes (review R26)
# CMP, CMPB and EQ reach only one small gate each in this cell (MSR, MSC, MEQ), so their wiring
# counted against those gates alone (Magic's antennacheck: up to 2037 against the kit's 400). A kit
# diode (diode_pw2nd_05v5, 0.45 um square, anode the substrate, VSSA) hangs on each, left of the
# spine, joined in metal 1 to its column at the column's own track: a column stretched down to a
# diode ran 10 um beside NB and coupled EQ's edges into the bias (1 fF; comparator_resolve 2.45 to
# 2.92 us at ff_hot: doc/failures.md).
foreach {n name xd} {CMP xDSR -2.0 CMPB xDSC -4.5 EQ xDEQ -2.0} {
    set yd [tcl::mathfunc::min {*}$spy($n)]
    lassign [dev $name sky130_fd_pr__diode_pw2nd_05v5 [expr {$xd - 0.915}] [expr {$yd - 0.915}] \
        w 0.45 l 0.45] dcx dcy
    sp_m1 $n $dcx $dcy
    puts "antenna diode $name on $n at ($dcx, $dcy)"
}

# ------------------------------------------------------------------ spine columns and ports
set i 1
foreach n $SPINE {
    set ys $spy($n)
    if {[llength $ys] == 0} { puts "Warning: spine net $n unused"; continue }
    set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    pr metal2 [expr {$spx($n)-0.2}] $ya [expr {$spx($n)+0.2}] $yb
}
# ports, in the schematic's order, labelled on their metal-2 columns
set ports {VDDA VSSA PG INP INN OUT TRIMP TRIMN CMP CMPB EQ}
set i 1
foreach n $ports {
    set x $spx($n)
    set y0 [expr {[tcl::mathfunc::max {*}$spy($n)]}]
    box values [U [expr {$x-0.2}]] [U [expr {$y0-0.6}]] [U [expr {$x+0.2}]] [U [expr {$y0+0.2}]]
    label $n c metal2
    port make $i
    incr i
}

# ------------------------------------------------------------------ finish
select top cell
puts "ota bbox (internal units): [box values]"
drc on
drc check
drc catchup
drc count total
gds write $cell
quit -noprompt
