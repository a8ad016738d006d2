# trim_dac: layout of the 6-bit binary current trim DAC (cells/trim_dac.sch), first cut.
# Run by `make build/layout/trim_dac.gds` in Magic's batch mode with cwd build/layout/; writes
# trim_dac.gds there (GDS only, nothing under PDK_ROOT).
#
# Floorplan (x to the right, um):
#   x 0.5..172.5   the unit array: 10 x 10 places of nfet_01v8 W2/L16 at 17.0 x 4.8 um pitch; the
#                  inner 8 x 8 holds the 63 units MUk_n and the centring unit MUH, the outer ring of 36
#                  places is dummies. Every dummy has gate, drain and source at VSSA (LVS drops them as
#                  shorted dummies). A p-tap ring (VSSA) surrounds the array.
#                  Each bit is placed with four-fold mirror symmetry about the array centre (common
#                  centroid), bit 1 on the two diagonal places next to the centre; bit 0 and MUH share
#                  the other diagonal, so bit 0 alone sits half a pitch off centre each way.
#   x 174..180.4   vertical metal-3 trunks: ND2 and U0..U5.
#   x 182.5..209.5 the bias and switch column: the four diodes MD2_1..4 (bottom), a p-tap VSSA rail,
#                  the 12 steering switches MSPk/MSNk and the inverters MINk/MIPk (one group a bit),
#                  the n-tap VDDA rail, and MPG (top) in one n-well with the inverters' PMOS.
#   x 209.5..216   the centring switch MSH (UH to OUTN, gate CMP), with its antenna diode
#                  (diode_pw2nd_05v5, kit generator) on the gate port above it.
# Routing: in the array each unit's source stripe (left) and drain stripe (right) are metal 1;
# horizontal metal-2 tracks run in each row: U0..U5 under the row, VSSA over its contacts, ND2 over its
# gate contacts; the drain stripe drops to its bit's track. The tracks of row 7 continue to the switches.
# MUH's row (5) holds no bit-0 unit, so its track 0 carries UH instead of U0: from MUH's drain past the
# trunks, then up on metal 2 beside them and along the VSSA rail to MSH.

drc off
set top trim_dac
file delete -force $top.mag
load $top
box values 0 0 0 0

# ---------------------------------------------------------------------- helpers
proc um {v} { return "[format %.3f $v]um" }
# paint LAYER over the rectangle x1 y1 x2 y2 (um)
proc r {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# vias are painted last, over the finished wires
set ::vias {}
# via1 at x y: 0.26 um cut drawn, 0.32 um pads on metal 1 and metal 2
proc v1 {x y} {
    r m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    lappend ::vias [list via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]]
}
# via2 at x y: 0.28 um drawn, 0.38 um pads on metal 2 and metal 3
proc v2 {x y} {
    r m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    r m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    lappend ::vias [list via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]]
}
# a tap strip (diff, contacts, li, mcon, metal 1); kind psub (VSSA) or nsub (VDDA); w >= 0.6 um
proc tap {kind x1 y1 x2 y2} {
    r ${kind}diff $x1 $y1 $x2 $y2
    r li $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1+$y2)/2.0}]
        set c [list [expr {$x1+0.215}] [expr {$cy-0.085}] [expr {$x2-0.215}] [expr {$cy+0.085}]]
    } else {
        set cx [expr {($x1+$x2)/2.0}]
        set c [list [expr {$cx-0.085}] [expr {$y1+0.215}] [expr {$cx+0.085}] [expr {$y2-0.215}]]
    }
    lappend ::vias [list ${kind}diffcont {*}$c]
    lappend ::vias [list mcon {*}$c]
}
# a p-tap strip of diffusion and local interconnect only (no metal 1): it lies under metal-1 wires
# of other nets, and reaches VSSA through mcons placed where a VSSA stripe meets it
proc tapli {x1 y1 x2 y2} {
    r psubdiff $x1 $y1 $x2 $y2
    r li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1+$y2)/2.0}]
        set c [list [expr {$x1+0.215}] [expr {$cy-0.085}] [expr {$x2-0.215}] [expr {$cy+0.085}]]
    } else {
        set cx [expr {($x1+$x2)/2.0}]
        set c [list [expr {$cx-0.085}] [expr {$y1+0.215}] [expr {$cx+0.085}] [expr {$y2-0.215}]]
    }
    lappend ::vias [list psubdiffcont {*}$c]
}
# one device def a kind, made by the kit's generator and then placed by getcell
proc mkdef {type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type tmpdev {*}$args
    set def [instance list celldef tmpdev]
    select cell tmpdev
    delete
    select clear
    return $def
}
# place DEF with its origin at x y (um) as instance NAME
proc place {def name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    set inst [getcell $def child 0 0 parent [um $x] [um $y]]
    select cell $inst
    identify $name
    select clear
}

# ---------------------------------------------------------------------- device kinds
# unit: nfet W2/L16, source/drain stripes at x -8.26..-8.03 and 8.03..8.26, y -1.155..0.845;
# gate contact strip on top at y 1.005..1.235, x -7.98..7.98; poly y -1.285..1.285
set d_unit [mkdef sky130_fd_pr__nfet_01v8 w 2 l 16 nf 1 guard 0 topc 1 botc 0]
# diode: nfet W28/L4, stripes x +-(2.03..2.26), y -14.155..13.845; gate strip y 14.005..14.235
set d_diode [mkdef sky130_fd_pr__nfet_01v8 w 28 l 4 nf 1 guard 0 topc 1 botc 0]
# MPG: pfet W4/L16, stripes x +-(8.03..8.26), y -2.18..1.82; gate strip y 2.025..2.255
set d_mpg [mkdef sky130_fd_pr__pfet_01v8 w 4 l 16 nf 1 guard 0 topc 1 botc 0]
# switch and inverter NMOS: W0.42/L0.15, stripes x +-(0.105..0.335), y -0.365..0.055; gate pad on top
# x -0.145..0.145, y 0.215..0.445
set d_sw [mkdef sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
# inverter PMOS: W0.42/L0.35, gate pad below: x -0.155..0.155, y -0.465..-0.235; stripes
# x +-(0.205..0.435), y -0.03..0.39
set d_ip [mkdef sky130_fd_pr__pfet_01v8 w 0.42 l 0.35 nf 1 guard 0 topc 0 botc 1]

# ---------------------------------------------------------------------- the unit array
set AX 10.0 ; set AY 3.0 ; set PX 17.0 ; set PY 4.8
proc ux {c} { return [expr {$::AX + $::PX*$c}] }
proc uy {r} { return [expr {$::AY + $::PY*$r}] }
# track centres relative to a row's origin
proc yU {r k} { return [expr {[uy $r] - 3.08 + 0.6*$k}] }
proc yS {r}   { return [expr {[uy $r] + 0.52}] }
proc yG {r}   { return [expr {[uy $r] + 1.12}] }

# the quadrant pattern: Q(b,a), a and b counted from the array's centre lines; S is the centre place
set Q {{S 5 4 5} {5 2 5 4} {4 5 3 5} {5 4 5 3}}
proc bitat {x y} {
    set a [expr {$x >= 4 ? $x-4 : 3-$x}]
    set b [expr {$y >= 4 ? $y-4 : 3-$y}]
    set q [lindex $::Q $b $a]
    if {$q ne "S"} { return $q }
    # the centre places: bit 1 on one diagonal, bit 0 and the centring unit MUH on the other
    if {($x >= 4) != ($y >= 4)} { return 1 }
    if {$x < 4} { return 0 }
    return H
}
set TRX 174.0                     ;# ND2 trunk
proc trx {k} { return [expr {175.0 + 1.0*$k}] }   ;# U_k trunks
array set count {0 0 1 0 2 0 3 0 4 0 5 0 D 0 H 0}
set RH 5                          ;# MUH's row; its track 0 is UH
for {set r 0} {$r < 10} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set x [ux $c] ; set y [uy $r]
        if {$r == 0 || $r == 9 || $c == 0 || $c == 9} {
            set b D
        } else {
            set b [bitat [expr {$c-1}] [expr {$r-1}]]
        }
        if {$r > 0} {
            # source (left) stripe down to the p-tap strip under the row (latch-up rule LU.2: every
            # n-diffusion within 15 um of a p-tap)
            set yt [expr {[uy [expr {$r-1}]] + 1.90}]
            r m1 [expr {$x-8.26}] [expr {$yt-0.15}] [expr {$x-8.03}] [expr {$y-1.155}]
            lappend ::vias [list mcon [expr {$x-8.23}] [expr {$yt-0.085}] [expr {$x-8.06}] [expr {$yt+0.085}]]
        }
        if {$b eq "D"} {
            incr count(D)
            place $d_unit MDUM_$count(D) $x $y
            # gate, source and drain to VSSA: bridges from both stripes to the gate strip
            r m1 [expr {$x-8.305}] [expr {$y+0.36}] [expr {$x-7.90}] [expr {$y+1.235}]
            r m1 [expr {$x+7.90}] [expr {$y+0.36}] [expr {$x+8.305}] [expr {$y+1.235}]
            v1 [expr {$x-8.145}] [yS $r]
            v1 [expr {$x+8.145}] [yS $r]
        } else {
            incr count($b)
            if {$b eq "H"} {
                place $d_unit MUH $x $y
                set yu [yU $r 0]
            } else {
                place $d_unit MU${b}_$count($b) $x $y
                set yu [yU $r $b]
            }
            # source (left stripe) to VSSA, gate to ND2, drain (right stripe) down to U_b (UH)
            v1 [expr {$x-8.145}] [yS $r]
            v1 $x [yG $r]
            if {$yu - 0.16 < $y - 1.155} {
                r m1 [expr {$x+8.03}] [expr {$yu-0.16}] [expr {$x+8.26}] [expr {$y-1.155}]
            }
            v1 [expr {$x+8.145}] $yu
        }
    }
}
puts "units placed: [array get count]"

# metal-2 tracks: VSSA in every row (ring to ring), ND2 and U0..U5 in the active rows to the trunks;
# row 7's U tracks go on to the switches
set RSW 7
set XUH 181.0 ; set YUH 32.92     ;# UH's riser (metal 2) and its run along the VSSA rail
for {set r 0} {$r < 10} {incr r} {
    r m2 0.5 [expr {[yS $r]-0.16}] 172.5 [expr {[yS $r]+0.16}]
    v1 0.8 [yS $r]
    v1 172.2 [yS $r]
}
for {set r 1} {$r < 9} {incr r} {
    r m2 [expr {[ux 1]-0.5}] [expr {[yG $r]-0.16}] [expr {$TRX+0.25}] [expr {[yG $r]+0.16}]
    v2 $TRX [yG $r]
    for {set k 0} {$k < 6} {incr k} {
        if {$r == $RH && $k == 0} {
            # UH: from MUH's drain past the trunks (no via to U0's) to the riser at XUH
            r m2 [expr {[ux 5]+7.9}] [expr {[yU $r 0]-0.16}] [expr {$XUH+0.16}] [expr {[yU $r 0]+0.16}]
            continue
        }
        if {$r == $RSW} {
            set xe [expr {185.0 + 4.4*$k + 2.1}]
        } else {
            set xe [expr {[trx $k]+0.25}]
        }
        r m2 [expr {[ux 1]+7.9}] [expr {[yU $r $k]-0.16}] $xe [expr {[yU $r $k]+0.16}]
        v2 [trx $k] [yU $r $k]
    }
}
# trunks (metal 3)
for {set k 0} {$k < 6} {incr k} {
    r m3 [expr {[trx $k]-0.2}] [expr {[yU 1 $k]-0.2}] [expr {[trx $k]+0.2}] [expr {[yU 8 $k]+0.2}]
}

# p-tap ring around the array (VSSA); its bottom side runs on under the diodes
tap psub 0.5 0.5 206.0 1.1
tap psub 0.5 48.1 172.5 48.7
tap psub 0.5 0.5 1.1 48.7
tap psub 171.9 0.5 172.5 48.7
# p-tap strips between the rows, ring to ring (the rows' source stripes reach them)
for {set r 0} {$r < 9} {incr r} {
    tapli 1.1 [expr {[uy $r]+1.55}] 171.9 [expr {[uy $r]+2.25}]
}

# ---------------------------------------------------------------------- the bias diodes MD2_1..4
set YD 18.2
for {set i 0} {$i < 4} {incr i} {
    set x [expr {186.0 + 5.2*$i}]
    place $d_diode MD2_[expr {$i+1}] $x $YD
    # drain (right stripe) to the gate strip; source (left stripe) down to the VSSA rail
    r m1 [expr {$x+1.90}] [expr {$YD+13.80}] [expr {$x+2.26}] [expr {$YD+14.235}]
    r m1 [expr {$x-2.26}] 0.8 [expr {$x-2.03}] [expr {$YD-14.155}]
}
# ND2 strip over the four gates, to the ND2 trunk
set yND [expr {$YD+14.12}]
r m1 173.14 [expr {$YD+14.005}] [expr {186.0+5.2*3+1.98}] [expr {$YD+14.235}]
# p-tap columns beside the diodes, from the bottom rail to the switches' rail (LU.2)
tapli 182.6 1.1 183.2 32.67
tapli 204.9 1.1 205.5 32.67
v1 173.3 $yND
r m2 173.14 [expr {$yND-0.16}] $TRX [expr {$yND+0.16}]
v2 $TRX $yND

# ---------------------------------------------------------------------- switches and inverters
set YN 38.6 ;# NMOS row origin
set YP 40.2 ;# inverter PMOS row origin
set yOUTN [yS $RSW]
set yOUTP [yG $RSW]
# VSSA rail for the inverters' NMOS and the centring switch, joined to the ring
tap psub 172.5 32.67 212.5 33.17
r m2 182.6 [expr {$yOUTN-0.16}] 209.4 [expr {$yOUTN+0.16}]
r m2 182.6 [expr {$yOUTP-0.16}] 209.4 [expr {$yOUTP+0.16}]
for {set k 0} {$k < 6} {incr k} {
    set gx [expr {185.0 + 4.4*$k}]
    set yu [yU $RSW $k]
    place $d_sw MSP$k [expr {$gx-1.6}] $YN
    place $d_sw MIN$k $gx $YN
    place $d_sw MSN$k [expr {$gx+1.6}] $YN
    place $d_ip MIP$k $gx $YP
    set yb [expr {$YN-0.365}]
    # MSPk: source to U_k, drain to OUTP
    r m1 [expr {$gx-1.935}] [expr {$yu-0.16}] [expr {$gx-1.705}] $yb
    v1 [expr {$gx-1.82}] $yu
    r m1 [expr {$gx-1.495}] [expr {$yOUTP-0.16}] [expr {$gx-1.265}] $yb
    v1 [expr {$gx-1.38}] $yOUTP
    # MSNk: source to U_k, drain to OUTN
    r m1 [expr {$gx+1.265}] [expr {$yu-0.16}] [expr {$gx+1.495}] $yb
    v1 [expr {$gx+1.38}] $yu
    r m1 [expr {$gx+1.705}] [expr {$yOUTN-0.16}] [expr {$gx+1.935}] $yb
    v1 [expr {$gx+1.82}] $yOUTN
    # MINk: source down to the VSSA rail
    r m1 [expr {$gx-0.335}] 33.0 [expr {$gx-0.105}] $yb
    # Dk: MSPk gate, MINk gate, MIPk gate
    r m1 [expr {$gx-1.745}] [expr {$YN+0.215}] [expr {$gx+0.145}] [expr {$YN+0.445}]
    r m1 [expr {$gx-0.145}] [expr {$YN+0.215}] [expr {$gx+0.145}] [expr {$YP-0.235}]
    # DkB: MINk drain, MIPk drain (jogs to a jumper), MSNk gate
    r m1 [expr {$gx+0.105}] $yb [expr {$gx+0.85}] [expr {$YN+0.055}]
    r m1 [expr {$gx+0.55}] $yb [expr {$gx+0.85}] [expr {$YP+0.39}]
    r m1 [expr {$gx+0.205}] [expr {$YP-0.03}] [expr {$gx+0.85}] [expr {$YP+0.39}]
    r m1 [expr {$gx+0.55}] [expr {$YN+0.215}] [expr {$gx+1.745}] [expr {$YN+0.445}]
    # MIPk: source up to the VDDA rail
    r m1 [expr {$gx-0.435}] [expr {$YP+0.39}] [expr {$gx-0.205}] 41.3
}
# the centring switch MSH (source UH, drain OUTN, gate CMP): UH rises beside the trunks and runs along
# the VSSA rail (metal 2) to its source; the gate port's antenna diode DCMP sits just above it (the
# diode's ring is local interconnect, so the metal-1 stub crosses it to the cathode)
set xsh 210.8
set yb [expr {$YN-0.365}]
place $d_sw MSH $xsh $YN
r m2 [expr {$XUH-0.16}] [expr {[yU $RH 0]-0.16}] [expr {$XUH+0.16}] [expr {$YUH+0.16}]
r m2 [expr {$XUH-0.16}] [expr {$YUH-0.16}] [expr {$xsh-0.06}] [expr {$YUH+0.16}]
set yus [yU $RSW 0]
# source (left stripe) down to a via and metal 2 onto UH's run
r m1 [expr {$xsh-0.335}] [expr {$yus-0.16}] [expr {$xsh-0.105}] $yb
v1 [expr {$xsh-0.22}] $yus
r m2 [expr {$xsh-0.38}] [expr {$YUH-0.16}] [expr {$xsh-0.06}] [expr {$yus+0.16}]
# drain (right stripe) to OUTN, whose track runs on to it
r m1 [expr {$xsh+0.105}] [expr {$yOUTN-0.16}] [expr {$xsh+0.335}] $yb
v1 [expr {$xsh+0.22}] $yOUTN
r m2 209.0 [expr {$yOUTN-0.16}] [expr {$xsh+0.38}] [expr {$yOUTN+0.16}]
# antenna diode above the gate, a metal-1 stub from the gate pad to its cathode
set d_dio [mkdef sky130_fd_pr__diode_pw2nd_05v5 w 0.45 l 0.45]
set YDI 40.2
place $d_dio DCMP $xsh $YDI
r m1 [expr {$xsh-0.145}] [expr {$YN+0.215}] [expr {$xsh+0.145}] [expr {$YDI+0.2}]

# n-well over the inverters' PMOS and MPG, with the VDDA n-tap rail
r nwell 182.5 39.1 209.5 46.7
tap nsub 183.0 41.2 209.0 41.7

# ---------------------------------------------------------------------- MPG
set XM 196.0 ; set YM 44.2
place $d_mpg MPG $XM $YM
# source (left stripe) down to the VDDA rail; drain (right stripe) by metal 2 to the ND2 trunk
r m1 [expr {$XM-8.26}] 41.5 [expr {$XM-8.03}] [expr {$YM-2.18}]
v1 [expr {$XM+8.145}] $YM
r m2 $TRX [expr {$YM-0.16}] [expr {$XM+8.145}] [expr {$YM+0.16}]
v2 $TRX $YM
# ND2 trunk (metal 3), from row 1's track to MPG's drain
r m3 [expr {$TRX-0.2}] [expr {[yG 1]-0.2}] [expr {$TRX+0.2}] [expr {$YM+0.2}]

# ---------------------------------------------------------------------- vias, then ports
foreach v $::vias { r {*}$v }

set idx 0
proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr ::idx]
}
port_label VDDA m1 190.0 41.2 191.0 41.7
port_label VSSA m1 0.5 20.0 1.1 21.0
port_label PG m1 [expr {$XM-1.0}] [expr {$YM+2.025}] [expr {$XM+1.0}] [expr {$YM+2.255}]
for {set k 0} {$k < 6} {incr k} {
    set gx [expr {185.0 + 4.4*$k}]
    port_label D$k m1 [expr {$gx-0.145}] [expr {$YN+0.5}] [expr {$gx+0.145}] [expr {$YN+0.9}]
}
port_label OUTP m2 205.0 [expr {$yOUTP-0.16}] 206.0 [expr {$yOUTP+0.16}]
port_label OUTN m2 205.0 [expr {$yOUTN-0.16}] 206.0 [expr {$yOUTN+0.16}]
port_label CMP m1 [expr {$xsh-0.145}] [expr {$YN+0.6}] [expr {$xsh+0.145}] [expr {$YN+0.9}]

select top cell
drc on
drc catchup
drc check
drc catchup
# prints the count in the log (Magic's default rule style; signoff runs the full rules and KLayout)
drc count total
gds write $top
quit -noprompt
