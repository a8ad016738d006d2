# bgr_core: the bandgap core (cells/bgr_core.sch), drawn in Magic for SKY130.
# Run by `make build/layout/bgr_core.gds` in build/layout/; writes bgr_core.gds only (nothing under PDK_ROOT).
# Ports: VDDA VSSA PG VA VB VREF_CORE. Coordinates in um; every unit is its own instance, as in the netlist.
#
# Floorplan (y up):
#   bottom  R array: one row of 55 res_high_po W2.85 L37 (R2 48 units, R1 5 units, 2 dummies), VSSA tap ring
#   middle  routing channel (VREF_CORE, VB, E3)
#   above   mirror (4 double columns of 14 strings of two pfet W4 L16, one n-well) | PNP array 6 x 5
#   top     RS array (10 W0.69 L109.5)
#
# Matching:
#   R array  slots s = 0..54; s = 0 and 54 are dummies tied to VSSA; active k = s - 1 = 0..52; R1 at
#            k = 6 16 26 36 46 (centroid k = 26, the row's centre), R2 at the other 48 (centroid 26 too).
#   RS array rows j = 0..9 (bottom up): D A B B A A B B A D with A = RS1, B = RS2 (both centroids 4.5).
#   Mirror   a string is two units side by side along x: the upper unit (source on VDDA) on the left, the
#            lower unit (drain on the branch) on the right, an n-tap between them. Each double column,
#            bottom up: dummy, M1 M2 M3 M3 M2 M1 M1 M2 M3 M3 M2 M1, dummy (strings); four equal columns, so
#            each branch (16 strings) has its centroid at the array's centre, its upper units on the left
#            and its lower units on the right alike; dummies have gate, drain and source on VDDA.
#   PNP      6 x 5 cells at the kit's 6.44 um pitch with shared rings, all in one orientation; inner 4 x 3:
#              row 3:  Q2 Q2 Q2 D
#              row 2:  Q2 Q1 Q2 Q3
#              row 1:  Q2 Q2 Q2 D
#            Q1 at the centre of Q2's ring, Q3 beside it; the outer ring and the two inner D are dummies
#            with the emitter tied to VSSA (base and collector are VSSA for every unit).

set topname bgr_core
load $topname
select top cell
snap internal

# ---------------------------------------------------------------- helpers (um)
proc R {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {set t $x0; set x0 $x1; set x1 $t}
    if {$y0 > $y1} {set t $y0; set y0 $y1; set y1 $t}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# horizontal and vertical wires of width w
proc wh {layer y x0 x1 w} { set h [expr {$w/2.0}]; R $layer $x0 [expr {$y-$h}] $x1 [expr {$y+$h}] }
proc wv {layer x y0 y1 w} { set h [expr {$w/2.0}]; R $layer [expr {$x-$h}] $y0 [expr {$x+$h}] $y1 }
# vias with their metal pads: via1 0.26 (pads 0.40), via2 0.28 (m2 0.40, m3 0.50), via3 0.32 (0.50)
proc v1 {x y} {
    R metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
    R metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc v12 {x y} { v1 $x $y; v2 $x $y }
# li to metal1 contact on existing local interconnect
proc mc {x y} {
    R metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
# a tap band along a line (horizontal if h), centre c, from a to b: diffusion 0.5 wide; contact, li and
# mcon 0.17 wide, 0.165 inside the diffusion's ends, li 0.085 past them; metal1 0.29 wide
proc tapband {diff cont h c a b} {
    if {$h} {
        R $diff $a [expr {$c-0.25}] $b [expr {$c+0.25}]
        R locali [expr {$a+0.08}] [expr {$c-0.085}] [expr {$b-0.08}] [expr {$c+0.085}]
        foreach l [list $cont viali] { R $l [expr {$a+0.165}] [expr {$c-0.085}] [expr {$b-0.165}] [expr {$c+0.085}] }
        R metal1 [expr {$a+0.105}] [expr {$c-0.145}] [expr {$b-0.105}] [expr {$c+0.145}]
    } else {
        R $diff [expr {$c-0.25}] $a [expr {$c+0.25}] $b
        R locali [expr {$c-0.085}] [expr {$a+0.08}] [expr {$c+0.085}] [expr {$b-0.08}]
        foreach l [list $cont viali] { R $l [expr {$c-0.085}] [expr {$a+0.165}] [expr {$c+0.085}] [expr {$b-0.165}] }
        R metal1 [expr {$c-0.145}] [expr {$a+0.105}] [expr {$c+0.145}] [expr {$b-0.105}]
    }
}
# a closed tap ring on centre lines x0 x1 y0 y1
proc tapring {diff cont x0 y0 x1 y1} {
    tapband $diff $cont 1 $y0 [expr {$x0-0.25}] [expr {$x1+0.25}]
    tapband $diff $cont 1 $y1 [expr {$x0-0.25}] [expr {$x1+0.25}]
    tapband $diff $cont 0 $x0 [expr {$y0-0.25}] [expr {$y1+0.25}]
    tapband $diff $cont 0 $x1 [expr {$y0-0.25}] [expr {$y1+0.25}]
}
# one device definition from the kit's generator (placed once, used through getcell)
proc makedef {gen args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen [string map {sky130_fd_pr__ x} $gen] {*}$args
    select cell [string map {sky130_fd_pr__ x} $gen]
    delete
    select clear
    foreach c [cellname list allcells] {
        if {[string match "${gen}_*" $c] && [lsearch $::knowndefs $c] < 0} { lappend ::knowndefs $c; return $c }
    }
    error "no cell made by $gen"
}
set knowndefs {}
# place an instance of def with its centre at (cx, cy); rot 1 turns it by 90 degrees
proc place {def cx cy {rot 0}} {
    select clear
    box values 0 0 0 0
    set inst [getcell $def]
    select cell $inst
    if {$rot} { rotate 90 }
    set b [box values]
    set w [expr {([lindex $b 2]-[lindex $b 0])/200.0}]
    set h [expr {([lindex $b 3]-[lindex $b 1])/200.0}]
    move to [expr {$cx-$w/2.0}]um [expr {$cy-$h/2.0}]um
    select clear
    return $inst
}

# ---------------------------------------------------------------- device definitions
set PFET [makedef sky130_fd_pr__pfet_01v8 w 4 l 16 nf 1 guard 0]
set RU   [makedef sky130_fd_pr__res_high_po_2p85 w 2.85 l 37 wmax 2.85 guard 0]
set RSU  [makedef sky130_fd_pr__res_high_po_0p69 w 0.69 l 109.5 guard 0]
set PNP  sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

# ================================================================ R array (R1, R2)
# Unit pads (metal1, from the generator): x cx +-1.405, y cy +- [18.475, 20.52]. Inside each pad the
# outer track (Y_OUT) carries R2's bridges over R1 units (metal2), the inner one (Y_IN) R1's via stacks
# and R1's metal3 tracks.
# Pitch 3.6: 0.75 um between units (the generator's own arrays keep 0.48), and metal1 fills between pads.
set PR 3.6; set XR 3.0; set YRC 25.0; set Y_IN 19.0; set Y_OUT 20.05
proc xs {s} { return [expr {$::XR + $::PR*$s}] }
set r1k {6 16 26 36 46}
for {set s 0} {$s <= 54} {incr s} { place $RU [xs $s] $YRC }
set r2s {}
for {set k 0} {$k <= 52} {incr k} { if {[lsearch $r1k $k] < 0} { lappend r2s [expr {$k+1}] } }
# side: +1 top, -1 bottom
proc padfill {s1 s2 side} {
    set y0 [expr {$::YRC + $side*18.55}]; set y1 [expr {$::YRC + $side*20.45}]
    R metal1 [expr {[xs $s1]+1.3}] $y0 [expr {[xs $s2]-1.3}] $y1
}
# R2 in series, u0 (VREF_CORE) to u47 (E3); link i at the bottom for even i, at the top for odd i
for {set i 0} {$i < 47} {incr i} {
    set s1 [lindex $r2s $i]; set s2 [lindex $r2s [expr {$i+1}]]
    set side [expr {($i % 2) ? 1 : -1}]
    if {$s2 == $s1 + 1} {
        padfill $s1 $s2 $side
    } else {
        set y [expr {$YRC + $side*$Y_OUT}]
        v1 [xs $s1] $y; v1 [xs $s2] $y
        wh metal2 $y [xs $s1] [xs $s2] 0.4
    }
}
# R1 in series: a (VB, top) -> b -> c -> d -> e (E2, bottom); links bottom, top, bottom, top in metal3
set r1s {}; foreach k $r1k { lappend r1s [expr {$k+1}] }
set r1side {-1 1 -1 1}
for {set i 0} {$i < 4} {incr i} {
    set s1 [lindex $r1s $i]; set s2 [lindex $r1s [expr {$i+1}]]
    set y [expr {$YRC + [lindex $r1side $i]*$Y_IN}]
    v12 [xs $s1] $y; v12 [xs $s2] $y
    wh metal3 $y [xs $s1] [xs $s2] 0.5
}
# ring (VSSA) and the two dummies tied to it at both ends
set RXL [expr {[xs 0]-1.425-0.9}]; set RXR [expr {[xs 54]+1.425+0.9}]
set RYB [expr {$YRC-20.58-0.9}];   set RYT [expr {$YRC+20.58+0.9}]
tapring psubdiff psubdiffcont $RXL $RYB $RXR $RYT
foreach side {1 -1} {
    set y0 [expr {$YRC + $side*18.6}]; set y1 [expr {$YRC + $side*20.4}]
    R metal1 $RXL $y0 [xs 0] $y1
    R metal1 [xs 54] $y0 $RXR $y1
}

# ================================================================ mirror
# pfet unit (generator): source contact metal1 x cx-8.26..-8.03, drain cx+8.03..8.26, y +-2.0; gate
# strips metal1 y +-[2.205, 2.435], x +-7.98; pdiff x +-8.29. Source on the left, drain on the right, for
# every unit. A string: the upper unit at cx, the lower at cx + DXS, the upper's drain and the lower's
# source joined by a metal1 strap over an n-tap (local interconnect only) that keeps every pdiff within
# 15 um of a tap (LU.3). Pitch 5.6 in a column (0.63 um between the units' gate poly, room for the metal1
# gate links); double columns 39.4 apart: the VDDA spine (metal2) left of the upper units, the three
# drain buses (metal3) right of the lower units.
set YM 63.0; set PM 5.6; set DXS 17.9
set mcols {12.0 51.4 90.8 130.2}
set mpattern {dummy D1 D2 VREF VREF D2 D1 D1 D2 VREF VREF D2 D1 dummy}
set NR [llength $mpattern]
set busdx [dict create D1 9.3 D2 10.3 VREF 11.3]
proc ym {r} { return [expr {$::YM + $::PM*$r}] }
set YVDD 59.1; set YPG [expr {[ym [expr {$NR-1}]]+4.35}]
set buslev [dict create D1 [expr {$YPG+1.95}] D2 [expr {$YPG+2.95}] VREF [expr {$YPG+3.95}]]
# an n-tap band with local interconnect only (metal1 straps cross it)
proc litap {x y0 y1} {
    R nsubdiff [expr {$x-0.25}] $y0 [expr {$x+0.25}] $y1
    R locali [expr {$x-0.085}] [expr {$y0+0.08}] [expr {$x+0.085}] [expr {$y1-0.08}]
    R nsubdiffcont [expr {$x-0.085}] [expr {$y0+0.165}] [expr {$x+0.085}] [expr {$y1-0.165}]
}
# a dummy unit at (x, y): gate strip to both contacts
proc dummyties {x y} {
    R metal1 [expr {$x-8.26}] [expr {$y+1.8}] [expr {$x-7.7}] [expr {$y+2.435}]
    R metal1 [expr {$x+7.7}] [expr {$y+1.8}] [expr {$x+8.26}] [expr {$y+2.435}]
}
foreach xc $mcols {
    set xl [expr {$xc+$DXS}]
    for {set r 0} {$r < $NR} {incr r} {
        set yc [ym $r]
        place $PFET $xc $yc
        place $PFET $xl $yc
        # upper unit's source to the VDDA spine; its drain to the lower unit's source
        foreach dy {-1.2 0 1.2} { v1 [expr {$xc-8.145}] [expr {$yc+$dy}] }
        R metal1 [expr {$xc+8.03}] [expr {$yc-2.0}] [expr {$xl-8.03}] [expr {$yc+2.0}]
        set net [lindex $mpattern $r]
        if {$net eq "dummy"} {
            dummyties $xc $yc; dummyties $xl $yc
        } else {
            set xb [expr {$xl + [dict get $busdx $net]}]
            foreach dy {-1.2 0 1.2} { v1 [expr {$xl+8.145}] [expr {$yc+$dy}] }
            R metal2 [expr {$xl+7.945}] [expr {$yc-1.4}] [expr {$xb+0.2}] [expr {$yc+1.4}]
            v2 $xb [expr {$yc-0.6}]; v2 $xb [expr {$yc+0.6}]
        }
    }
    # VDDA spine down to the VDDA bus
    R metal2 [expr {$xc-8.7}] [expr {$YVDD-0.5}] [expr {$xc-7.8}] [expr {[ym [expr {$NR-1}]]+1.6}]
    # gates of the active units joined in metal1 in each half, PG up in metal2
    foreach x0 [list $xc $xl] {
        for {set r 1} {$r < $NR-2} {incr r} {
            R metal1 [expr {$x0-1.0}] [expr {[ym $r]+2.3}] [expr {$x0+1.0}] [expr {[ym [expr {$r+1}]]-2.3}]
            v1 $x0 [expr {[ym $r]+2.8}]
        }
        wv metal2 $x0 [expr {[ym 1]+2.6}] [expr {$YPG+0.25}] 0.4
    }
    # the n-tap between the halves, on the VDDA tap band at the bottom
    litap [expr {$xc+8.94}] [expr {$YVDD-0.25}] [expr {[ym [expr {$NR-1}]]+2.5}]
    # drain buses in metal3, up to their metal4 rows
    foreach net {D1 D2 VREF} {
        set xb [expr {$xl + [dict get $busdx $net]}]
        wv metal3 $xb [expr {[ym 1]-1.5}] [expr {[dict get $buslev $net]+0.25}] 0.5
        v3 $xb [dict get $buslev $net]
    }
}
# one n-well; its tap (VDDA) under the VDDA bus and up beside every half column (LU.3)
set xm0 [expr {[lindex $mcols 0]-11.5}]; set xm1 [expr {[lindex $mcols 3]+$DXS+13.0}]
R nwell $xm0 [expr {$YVDD-1.3}] $xm1 [expr {[ym [expr {$NR-1}]]+3.6}]
tapband nsubdiff nsubdiffcont 1 $YVDD [expr {$xm0+1.0}] [expr {$xm1-0.6}]
set ntapx [list [expr {[lindex $mcols 0]-10.0}]]
foreach xc $mcols { lappend ntapx [expr {$xc+$DXS+12.0}] }
foreach x $ntapx { tapband nsubdiff nsubdiffcont 0 $x [expr {$YVDD-0.25}] [expr {[ym [expr {$NR-1}]]+2.5}] }
wh metal2 $YVDD [expr {$xm0+1.0}] [expr {$xm1-1.0}] 1.0
for {set x [expr {$xm0+2.0}]} {$x < $xm1-2.0} {set x [expr {$x+2.0}]} { v1 $x $YVDD }
# PG row
wh metal2 $YPG [expr {$xm0+1.0}] [expr {[lindex $mcols 3]+$DXS}] 0.5

# ================================================================ PNP array
set XP 165.0; set YP 57.0; set PP 6.44
set qmap [dict create 1,1 Q2 2,1 Q2 3,1 Q2 4,1 D  1,2 Q2 2,2 Q1 3,2 Q2 4,2 Q3  1,3 Q2 2,3 Q2 3,3 Q2 4,3 D]
proc qx {i} { return [expr {$::XP + $::PP*$i}] }
proc qy {j} { return [expr {$::YP + $::PP*$j}] }
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        select clear
        box values [qx $i]um [qy $j]um [qx $i]um [qy $j]um
        getcell $PNP
        select clear
        set x0 [qx $i]; set y0 [qy $j]
        # base ring to collector ring (both VSSA), in local interconnect
        R locali [expr {$x0+0.45}] [expr {$y0+3.0}] [expr {$x0+1.05}] [expr {$y0+3.7}]
        set q D
        if {[dict exists $qmap $i,$j]} { set q [dict get $qmap $i,$j] }
        set ex [expr {$x0+3.35}]; set ey [expr {$y0+3.35}]
        if {$q eq "D"} {
            # dummy: emitter to the collector ring (VSSA)
            R metal1 [expr {$x0+0.2}] [expr {$y0+3.05}] [expr {$x0+1.95}] [expr {$y0+3.65}]
            mc [expr {$x0+0.38}] $ey
        } else {
            foreach dx {-0.8 0 0.8} { foreach dy {-0.8 0 0.8} { v1 [expr {$ex+$dx}] [expr {$ey+$dy}] } }
            R metal2 [expr {$ex-1.1}] [expr {$ey-1.1}] [expr {$ex+1.1}] [expr {$ey+1.1}]
        }
    }
}
# VSSA on the outer collector ring, in metal1
set pxl [expr {[qx 0]+0.38}]; set pxr [expr {[qx 5]+6.32}]
set pyb [expr {[qy 0]+0.38}]; set pyt [expr {[qy 4]+6.32}]
R viali [expr {$pxl-0.085}] [expr {$pyb}] [expr {$pxl+0.085}] [expr {$pyt}]
R viali [expr {$pxr-0.085}] [expr {$pyb}] [expr {$pxr+0.085}] [expr {$pyt}]
R viali [expr {$pxl}] [expr {$pyb-0.085}] [expr {$pxr}] [expr {$pyb+0.085}]
R viali [expr {$pxl}] [expr {$pyt-0.085}] [expr {$pxr}] [expr {$pyt+0.085}]
wv metal1 $pxl [expr {$pyb-0.2}] [expr {$pyt+0.2}] 0.4
wv metal1 $pxr [expr {$pyb-0.2}] [expr {$pyt+0.2}] 0.4
wh metal1 $pyb [expr {$pxl-0.2}] [expr {$pxr+0.2}] 0.4
wh metal1 $pyt [expr {$pxl-0.2}] [expr {$pxr+0.2}] 0.4
proc qex {i} { return [expr {[qx $i]+3.35}] }
proc qey {j} { return [expr {[qy $j]+3.35}] }
# E2: metal2 along rows 1 and 3, metal3 down columns 1 and 3
wh metal2 [qey 1] [qex 1] [qex 3] 0.8
wh metal2 [qey 3] [qex 1] [qex 3] 0.8
# an emitter's metal2 plate to a metal3 plate: four via2 under a 1.6 um plate
proc ev2 {x y} {
    foreach dx {-0.4 0.4} { foreach dy {-0.4 0.4} { v2 [expr {$x+$dx}] [expr {$y+$dy}] } }
    R metal3 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
}
foreach i {1 3} {
    wv metal3 [qex $i] [qey 1] [qey 3] 0.8
    foreach j {1 2 3} { ev2 [qex $i] [qey $j] }
}
# Q1 (VA) leaves upwards and Q3 (E3) downwards in metal3 (below)
ev2 [qex 2] [qey 2]; ev2 [qex 4] [qey 2]

# ================================================================ RS array (RS1, RS2), units turned to lie along x
# Pitch 1.6: 0.91 um between units.
set XRSC 153.0; set YRS 144.0; set PRS 1.6
set rsw [expr {$XRSC-55.75}]; set rse [expr {$XRSC+55.75}]
proc yrs {j} { return [expr {$::YRS + $::PRS*$j}] }
for {set j 0} {$j < 10} {incr j} { place $RSU $XRSC [yrs $j] 1 }
proc rsfill {x j1 j2} { R metal1 [expr {$x-0.9}] [yrs $j1] [expr {$x+0.9}] [yrs $j2] }
proc rsbridge {x j1 j2} { v1 $x [yrs $j1]; v1 $x [yrs $j2]; wv metal2 $x [yrs $j1] [yrs $j2] 0.4 }
# RS1: D1 -> j1 (E) ; j1-j4 W ; j4-j5 E ; j5-j8 W ; j8 (E) -> VA
rsbridge $rsw 1 4; rsfill $rse 4 5; rsbridge $rsw 5 8
# RS2: D2 -> j2 (E) ; j2-j3 W ; j3-j6 E ; j6-j7 W ; j7 (E) -> VB
rsfill $rsw 2 3; rsbridge $rse 3 6; rsfill $rsw 6 7
set SXL [expr {$XRSC-56.83-0.9}]; set SXR [expr {$XRSC+56.83+0.9}]
set SYB [expr {[yrs 0]-0.345-0.9}]; set SYT [expr {[yrs 9]+0.345+0.9}]
tapring psubdiff psubdiffcont $SXL $SYB $SXR $SYT
foreach j {0 9} {
    R metal1 $SXL [expr {[yrs $j]-0.25}] [expr {$XRSC-55.0}] [expr {[yrs $j]+0.25}]
    R metal1 [expr {$XRSC+55.0}] [expr {[yrs $j]-0.25}] $SXR [expr {[yrs $j]+0.25}]
}

# ================================================================ wiring between the blocks
set XD1 213.0; set XD2 214.0; set XVB 215.0; set XVA 216.0; set XVREF -2.0
# D1, D2: metal4 rows from the mirror east, metal3 up, metal2 into the RS pads
foreach {net x j} [list D1 $XD1 1 D2 $XD2 2] {
    set lev [dict get $buslev $net]
    wh metal4 $lev [expr {[lindex $mcols 0]+$DXS+[dict get $busdx $net]-0.25}] [expr {$x+0.25}] 0.5
    v3 $x $lev
    wv metal3 $x [yrs $j] $lev 0.5
    v2 $x [yrs $j]; v1 $rse [yrs $j]
    wh metal2 [yrs $j] $rse $x 0.4
}
# VREF_CORE: metal4 row west to a metal3 line at the left edge, down to the channel, to R2's first unit
set lev [dict get $buslev VREF]
wh metal4 $lev [expr {$XVREF-0.25}] [expr {[lindex $mcols 3]+$DXS+[dict get $busdx VREF]+0.25}] 0.5
v3 $XVREF $lev
wv metal3 $XVREF 52.0 $lev 0.5
v2 $XVREF 52.0
wh metal2 52.0 $XVREF [xs 1] 0.4
set ytop [expr {$YRC+$Y_OUT}]
v1 [xs 1] $ytop
wv metal2 [xs 1] $ytop 52.2 0.4
# E3: R2's last unit up to the channel, west to Q3's column, metal3 up to Q3
v1 [xs 53] $ytop
wv metal2 [xs 53] $ytop 50.2 0.4
wh metal2 50.0 [qex 4] [xs 53] 0.4
v2 [qex 4] 50.0
wv metal3 [qex 4] 50.0 [qey 2] 0.8
# E2: R1's last unit along its bottom track east, metal3 up the east side, metal2 into PNP row 1
set ybot [expr {$YRC-$Y_IN}]
set XE2 206.5
v12 [xs 47] $ybot
wh metal3 $ybot [xs 47] $XE2 0.5
wv metal3 $XE2 $ybot [qey 1] 0.5
v2 $XE2 [qey 1]
wh metal2 [qey 1] [qex 3] $XE2 0.8
# VB: R1's first unit up in metal3, metal4 east along the channel, metal3 up to RS2's end (j7)
v12 [xs 7] [expr {$YRC+$Y_IN}]
wv metal3 [xs 7] [expr {$YRC+$Y_IN}] 54.0 0.5
v3 [xs 7] 54.0
wh metal4 54.0 [xs 7] $XVB 0.5
v3 $XVB 54.0
wv metal3 $XVB 54.0 [yrs 7] 0.5
v2 $XVB [yrs 7]; v1 $rse [yrs 7]
wh metal2 [yrs 7] $rse $XVB 0.4
# VA: Q1 up in metal3, metal4 east above the PNP array, metal3 up to RS1's end (j8)
wv metal3 [qex 2] [qey 2] 92.0 0.8
v3 [qex 2] 92.0
wh metal4 92.0 [qex 2] $XVA 0.5
v3 $XVA 92.0
wv metal3 $XVA 92.0 [yrs 8] 0.5
v2 $XVA [yrs 8]; v1 $rse [yrs 8]
wh metal2 [yrs 8] $rse $XVA 0.4
# VSSA: the PNP ring joined to the R ring below and the RS ring above, in metal1
wv metal1 [expr {$pxl+0.1}] $RYT $pyb 0.6
wv metal1 [expr {$pxl+0.1}] $pyt $SYB 0.6

# ================================================================ ports, labelled on metal in the top cell
proc addport {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
addport VDDA metal2 [expr {$xm0+2.0}] $YVDD
addport VSSA metal1 [expr {($RXL+$RXR)/2.0}] $RYB
addport PG metal2 [expr {$xm0+2.0}] $YPG
addport VA metal3 $XVA 100.0
addport VB metal3 $XVB 80.0
addport VREF_CORE metal3 $XVREF 80.0

# inner nets labelled too (no ports), so that a bench can probe them on the extracted netlist by the
# schematic's names: linereg reads the mirror's line sensitivity from the drops across RS1 and R2
proc addlabel {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
addlabel D1 metal3 $XD1 [expr {([yrs 1]+[dict get $buslev D1])/2.0}]
addlabel D2 metal3 $XD2 [expr {([yrs 2]+[dict get $buslev D2])/2.0}]
addlabel E2 metal3 $XE2 [expr {($ybot+[qey 1])/2.0}]
addlabel E3 metal2 [expr {([qex 4]+[xs 53])/2.0}] 50.0

select top cell
puts "bgr_core bbox [box values]"
gds write $topname
quit -noprompt
