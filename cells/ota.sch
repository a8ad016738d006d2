v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=TRIMP}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=TRIMN}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=CMP}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=CMPB}
C {devices/iopin.sym} -200 200 0 0 {name=p10 lab=EQ}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 spiceprefix=X model=pfet_01v8 W=4 L=16}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_D lab=NB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_G lab=PG}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_S lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_B lab=VDDA}
T {MB1: PG-family unit 1 of 2 (W4/L16, 0.31 uA at tt): the OTA's bias reference, 0.62 uA, tracks the core current and moves with VDDA as the DAC's MPG does (both -0.20% from 1.98 to 1.62 V, tt, -40 C)} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MB2 spiceprefix=X model=pfet_01v8 W=4 L=16}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1_D lab=NB}
C {devices/lab_pin.sym} -20 120 0 1 {name=l1_G lab=PG}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1_S lab=VDDA}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1_B lab=VDDA}
T {MB2: PG-family unit 2 of 2 (W4/L16, 0.31 uA at tt): the OTA's bias reference, 0.62 uA, tracks the core current and moves with VDDA as the DAC's MPG does (both -0.20% from 1.98 to 1.62 V, tt, -40 C)} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MB3 spiceprefix=X model=pfet_01v8 W=4 L=16}
C {devices/lab_pin.sym} 20 270 0 0 {name=l2_D lab=NCAS}
C {devices/lab_pin.sym} -20 240 0 1 {name=l2_G lab=PG}
C {devices/lab_pin.sym} 20 210 0 0 {name=l2_S lab=VDDA}
C {devices/lab_pin.sym} 20 240 0 0 {name=l2_B lab=VDDA}
T {MB3: PG-family unit into NCAS, the NMOS cascode bias: fed from PG, not from PB or PB2, so the bias has no zero-current state of its own} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNCB spiceprefix=X model=nfet_01v8 W=1 L=4}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3_D lab=NCAS}
C {devices/lab_pin.sym} -20 360 0 1 {name=l3_G lab=NCAS}
C {devices/lab_pin.sym} 20 390 0 0 {name=l3_S lab=VSSA}
C {devices/lab_pin.sym} 20 360 0 0 {name=l3_B lab=VSSA}
T {MNCB: NCAS diode W1/L4 (regular VT) under lvt cascodes: NCAS - VGS(MNC2) leaves MN2 and MN3 a VDS of 0.20-0.25 V = Vdsat + 143 mV at ss, -40 C} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN1 spiceprefix=X model=nfet_01v8 W=4 L=4}
C {devices/lab_pin.sym} 20 450 0 0 {name=l4_D lab=NB}
C {devices/lab_pin.sym} -20 480 0 1 {name=l4_G lab=NB}
C {devices/lab_pin.sym} 20 510 0 0 {name=l4_S lab=VSSA}
C {devices/lab_pin.sym} 20 480 0 0 {name=l4_B lab=VSSA}
T {MN1: bias diode W4/L4: turns the PG copy round} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN2 spiceprefix=X model=nfet_01v8 W=4 L=4}
C {devices/lab_pin.sym} 20 570 0 0 {name=l5_D lab=XN2}
C {devices/lab_pin.sym} -20 600 0 1 {name=l5_G lab=NB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l5_S lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l5_B lab=VSSA}
T {MN2: 1:1 into PB, the tail's own diode (never PG: review R4); VDS held near 0.2 V by MNC2, so its current no longer follows PB, which moves 1:1 with VDDA (review R3); 4% below MN1 (VDS 0.64 V), for good} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MNC2 spiceprefix=X model=nfet_01v8_lvt W=20 L=1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l6_D lab=PB}
C {devices/lab_pin.sym} -20 720 0 1 {name=l6_G lab=NCAS}
C {devices/lab_pin.sym} 20 750 0 0 {name=l6_S lab=XN2}
C {devices/lab_pin.sym} 20 720 0 0 {name=l6_B lab=VSSA}
T {MNC2: cascode of MN2, lvt W20/L1: low VGS leaves it Vdsat + 290 mV under PB (0.52 V at ss, -40 C, 1.62 V)} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN3 spiceprefix=X model=nfet_01v8 W=4 L=4}
C {devices/lab_pin.sym} 20 810 0 0 {name=l7_D lab=XN3}
C {devices/lab_pin.sym} -20 840 0 1 {name=l7_G lab=NB}
C {devices/lab_pin.sym} 20 870 0 0 {name=l7_S lab=VSSA}
C {devices/lab_pin.sym} 20 840 0 0 {name=l7_B lab=VSSA}
T {MN3: 1:1 into PB2, the second stage's diode: OUT's swing in CMP couples into PB2, not into the tail; cascoded by MNC3 as MN2 is} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=MNC3 spiceprefix=X model=nfet_01v8_lvt W=20 L=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l8_D lab=PB2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8_G lab=NCAS}
C {devices/lab_pin.sym} 380 30 0 0 {name=l8_S lab=XN3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8_B lab=VSSA}
T {MNC3: cascode of MN3, same unit as MNC2: PB2's current (second-stage load) no longer follows VDDA either} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 120 0 0 {name=MPB1 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 380 150 0 0 {name=l9_D lab=PS}
C {devices/lab_pin.sym} 340 120 0 1 {name=l9_G lab=PB}
C {devices/lab_pin.sym} 380 90 0 0 {name=l9_S lab=VDDA}
C {devices/lab_pin.sym} 380 120 0 0 {name=l9_B lab=VDDA}
T {MPB1: PB mirror input unit 1 of 2, W16/L2, same unit as the tail: its VDS (PS) is set by MPBC from PC, equal to the tail units' VDS at every supply, so the tail copies this current 2:1 whatever VDDA} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 240 0 0 {name=MPBC1 spiceprefix=X model=pfet_01v8 W=16 L=1}
C {devices/lab_pin.sym} 380 270 0 0 {name=l10_D lab=PB}
C {devices/lab_pin.sym} 340 240 0 1 {name=l10_G lab=PC}
C {devices/lab_pin.sym} 380 210 0 0 {name=l10_S lab=PS}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10_B lab=VDDA}
T {MPBC1: PB cascode unit 1 of 2, same unit and current density as MTC: PS equals TS at every supply} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 360 0 0 {name=MPB2 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 380 390 0 0 {name=l11_D lab=PS}
C {devices/lab_pin.sym} 340 360 0 1 {name=l11_G lab=PB}
C {devices/lab_pin.sym} 380 330 0 0 {name=l11_S lab=VDDA}
C {devices/lab_pin.sym} 380 360 0 0 {name=l11_B lab=VDDA}
T {MPB2: PB mirror input unit 2 of 2, W16/L2, same unit as the tail: its VDS (PS) is set by MPBC from PC, equal to the tail units' VDS at every supply, so the tail copies this current 2:1 whatever VDDA} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 480 0 0 {name=MPBC2 spiceprefix=X model=pfet_01v8 W=16 L=1}
C {devices/lab_pin.sym} 380 510 0 0 {name=l12_D lab=PB}
C {devices/lab_pin.sym} 340 480 0 1 {name=l12_G lab=PC}
C {devices/lab_pin.sym} 380 450 0 0 {name=l12_S lab=PS}
C {devices/lab_pin.sym} 380 480 0 0 {name=l12_B lab=VDDA}
T {MPBC2: PB cascode unit 2 of 2, same unit and current density as MTC: PS equals TS at every supply} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MPBB1 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 380 630 0 0 {name=l13_D lab=PB2}
C {devices/lab_pin.sym} 340 600 0 1 {name=l13_G lab=PB2}
C {devices/lab_pin.sym} 380 570 0 0 {name=l13_S lab=VDDA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13_B lab=VDDA}
T {MPBB1: PB2 diode unit 1 of 2, same unit as PB} 400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=MPBB2 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 380 750 0 0 {name=l14_D lab=PB2}
C {devices/lab_pin.sym} 340 720 0 1 {name=l14_G lab=PB2}
C {devices/lab_pin.sym} 380 690 0 0 {name=l14_S lab=VDDA}
C {devices/lab_pin.sym} 380 720 0 0 {name=l14_B lab=VDDA}
T {MPBB2: PB2 diode unit 2 of 2, same unit as PB} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 840 0 0 {name=MT1 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 380 870 0 0 {name=l15_D lab=TS}
C {devices/lab_pin.sym} 340 840 0 1 {name=l15_G lab=PB}
C {devices/lab_pin.sym} 380 810 0 0 {name=l15_S lab=VDDA}
C {devices/lab_pin.sym} 380 840 0 0 {name=l15_B lab=VDDA}
T {MT1: tail unit 1 of 5: 0.30 uA at tt, 1.5 uA in all (2.5x MN2: the fifth unit makes up the current the cascoded tail no longer gains from a long VDS, LSB 0.17 mV at tt); VDS (TS) held by MTC equal to the PB units' VDS: 153 mV = Vdsat + 112 mV at ss, -40 C, 1.62 V} 400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MTC1 spiceprefix=X model=pfet_01v8 W=16 L=1}
C {devices/lab_pin.sym} 740 30 0 0 {name=l16_D lab=TAIL}
C {devices/lab_pin.sym} 700 0 0 1 {name=l16_G lab=PC}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l16_S lab=TS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16_B lab=VDDA}
T {MTC1: tail cascode unit 1 of 5, W16/L1: VDS 191 mV = Vdsat + 152 mV at ss, -40 C, 1.62 V (stack 345 mV, VA 0.82 V); it takes the 1:1 swing of VDDA - TAIL off MT (review R3)} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MT2 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 740 150 0 0 {name=l17_D lab=TS}
C {devices/lab_pin.sym} 700 120 0 1 {name=l17_G lab=PB}
C {devices/lab_pin.sym} 740 90 0 0 {name=l17_S lab=VDDA}
C {devices/lab_pin.sym} 740 120 0 0 {name=l17_B lab=VDDA}
T {MT2: tail unit 2 of 5: 0.30 uA at tt, 1.5 uA in all (2.5x MN2: the fifth unit makes up the current the cascoded tail no longer gains from a long VDS, LSB 0.17 mV at tt); VDS (TS) held by MTC equal to the PB units' VDS: 153 mV = Vdsat + 112 mV at ss, -40 C, 1.62 V} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=MTC2 spiceprefix=X model=pfet_01v8 W=16 L=1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l18_D lab=TAIL}
C {devices/lab_pin.sym} 700 240 0 1 {name=l18_G lab=PC}
C {devices/lab_pin.sym} 740 210 0 0 {name=l18_S lab=TS}
C {devices/lab_pin.sym} 740 240 0 0 {name=l18_B lab=VDDA}
T {MTC2: tail cascode unit 2 of 5, W16/L1: VDS 191 mV = Vdsat + 152 mV at ss, -40 C, 1.62 V (stack 345 mV, VA 0.82 V); it takes the 1:1 swing of VDDA - TAIL off MT (review R3)} 760 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=MT3 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 740 390 0 0 {name=l19_D lab=TS}
C {devices/lab_pin.sym} 700 360 0 1 {name=l19_G lab=PB}
C {devices/lab_pin.sym} 740 330 0 0 {name=l19_S lab=VDDA}
C {devices/lab_pin.sym} 740 360 0 0 {name=l19_B lab=VDDA}
T {MT3: tail unit 3 of 5: 0.30 uA at tt, 1.5 uA in all (2.5x MN2: the fifth unit makes up the current the cascoded tail no longer gains from a long VDS, LSB 0.17 mV at tt); VDS (TS) held by MTC equal to the PB units' VDS: 153 mV = Vdsat + 112 mV at ss, -40 C, 1.62 V} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=MTC3 spiceprefix=X model=pfet_01v8 W=16 L=1}
C {devices/lab_pin.sym} 740 510 0 0 {name=l20_D lab=TAIL}
C {devices/lab_pin.sym} 700 480 0 1 {name=l20_G lab=PC}
C {devices/lab_pin.sym} 740 450 0 0 {name=l20_S lab=TS}
C {devices/lab_pin.sym} 740 480 0 0 {name=l20_B lab=VDDA}
T {MTC3: tail cascode unit 3 of 5, W16/L1: VDS 191 mV = Vdsat + 152 mV at ss, -40 C, 1.62 V (stack 345 mV, VA 0.82 V); it takes the 1:1 swing of VDDA - TAIL off MT (review R3)} 760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MT4 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 740 630 0 0 {name=l21_D lab=TS}
C {devices/lab_pin.sym} 700 600 0 1 {name=l21_G lab=PB}
C {devices/lab_pin.sym} 740 570 0 0 {name=l21_S lab=VDDA}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_B lab=VDDA}
T {MT4: tail unit 4 of 5: 0.30 uA at tt, 1.5 uA in all (2.5x MN2: the fifth unit makes up the current the cascoded tail no longer gains from a long VDS, LSB 0.17 mV at tt); VDS (TS) held by MTC equal to the PB units' VDS: 153 mV = Vdsat + 112 mV at ss, -40 C, 1.62 V} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MTC4 spiceprefix=X model=pfet_01v8 W=16 L=1}
C {devices/lab_pin.sym} 740 750 0 0 {name=l22_D lab=TAIL}
C {devices/lab_pin.sym} 700 720 0 1 {name=l22_G lab=PC}
C {devices/lab_pin.sym} 740 690 0 0 {name=l22_S lab=TS}
C {devices/lab_pin.sym} 740 720 0 0 {name=l22_B lab=VDDA}
T {MTC4: tail cascode unit 4 of 5, W16/L1: VDS 191 mV = Vdsat + 152 mV at ss, -40 C, 1.62 V (stack 345 mV, VA 0.82 V); it takes the 1:1 swing of VDDA - TAIL off MT (review R3)} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 840 0 0 {name=MT5 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 740 870 0 0 {name=l23_D lab=TS}
C {devices/lab_pin.sym} 700 840 0 1 {name=l23_G lab=PB}
C {devices/lab_pin.sym} 740 810 0 0 {name=l23_S lab=VDDA}
C {devices/lab_pin.sym} 740 840 0 0 {name=l23_B lab=VDDA}
T {MT5: tail unit 5 of 5: 0.30 uA at tt, 1.5 uA in all (2.5x MN2: the fifth unit makes up the current the cascoded tail no longer gains from a long VDS, LSB 0.17 mV at tt); VDS (TS) held by MTC equal to the PB units' VDS: 153 mV = Vdsat + 112 mV at ss, -40 C, 1.62 V} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MTC5 spiceprefix=X model=pfet_01v8 W=16 L=1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l24_D lab=TAIL}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24_G lab=PC}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l24_S lab=TS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l24_B lab=VDDA}
T {MTC5: tail cascode unit 5 of 5, W16/L1: VDS 191 mV = Vdsat + 152 mV at ss, -40 C, 1.62 V (stack 345 mV, VA 0.82 V); it takes the 1:1 swing of VDDA - TAIL off MT (review R3)} 1120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 120 0 0 {name=MNW spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l25_D lab=NW}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l25_G lab=PB}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l25_S lab=VDDA}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l25_B lab=VDDA}
T {MNW: one tail-type unit (0.31 uA at tt) into NW: VDS 0.18 V = Vdsat + 142 mV at ss, -40 C, 1.62 V} 1120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 240 0 0 {name=MFW spiceprefix=X model=pfet_01v8_lvt W=4 L=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l26_D lab=VSSA}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l26_G lab=INN}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l26_S lab=NW}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l26_B lab=NW}
T {MFW: NW follower, lvt W4/L1, body at its source: NW = INN + VSG sits 0.16-0.21 V above TAIL at every corner, whatever VDDA, so the pair's VSB and n are fixed; INN is still in CMP, so NW holds the pair's drain junctions still when a trial rails TRIMP (with the body at TAIL the EQ step reached TRIMN: resolve 5.4 us)} 1120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 360 0 0 {name=MN4 spiceprefix=X model=nfet_01v8 W=2 L=4}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l27_D lab=PC}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l27_G lab=NB}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l27_S lab=VSSA}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l27_B lab=VSSA}
T {MN4: NB copy, about 0.3 uA at tt into the PC diode} 1120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 480 0 0 {name=MPCB spiceprefix=X model=pfet_01v8 W=1 L=6}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l28_D lab=PC}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l28_G lab=PC}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l28_S lab=VDDA}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l28_B lab=VDDA}
T {MPCB: PC diode W1/L6: its VSG exceeds MTC's by the tail units' VDS, 153 mV at ss, -40 C, 258 mV at ff, 85 C} 1120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 600 0 0 {name=M6_1 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l29_D lab=OUT}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l29_G lab=PB2}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l29_S lab=VDDA}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l29_B lab=VDDA}
T {M6_1: second-stage load unit 1 of 7: 2.1 uA; gm5 about 45 uS puts the output pole near the crossover into C_PG (32-35 pF), where RZ's zero covers it} 1120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=M6_2 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l30_D lab=OUT}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l30_G lab=PB2}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l30_S lab=VDDA}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l30_B lab=VDDA}
T {M6_2: second-stage load unit 2 of 7: 2.1 uA; gm5 about 45 uS puts the output pole near the crossover into C_PG (32-35 pF), where RZ's zero covers it} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 840 0 0 {name=M6_3 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l31_D lab=OUT}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l31_G lab=PB2}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l31_S lab=VDDA}
C {devices/lab_pin.sym} 1100 840 0 0 {name=l31_B lab=VDDA}
T {M6_3: second-stage load unit 3 of 7: 2.1 uA; gm5 about 45 uS puts the output pole near the crossover into C_PG (32-35 pF), where RZ's zero covers it} 1120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M6_4 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l32_D lab=OUT}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32_G lab=PB2}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l32_S lab=VDDA}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l32_B lab=VDDA}
T {M6_4: second-stage load unit 4 of 7: 2.1 uA; gm5 about 45 uS puts the output pole near the crossover into C_PG (32-35 pF), where RZ's zero covers it} 1480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 120 0 0 {name=M6_5 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l33_D lab=OUT}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l33_G lab=PB2}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l33_S lab=VDDA}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l33_B lab=VDDA}
T {M6_5: second-stage load unit 5 of 7: 2.1 uA; gm5 about 45 uS puts the output pole near the crossover into C_PG (32-35 pF), where RZ's zero covers it} 1480 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 240 0 0 {name=M6_6 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l34_D lab=OUT}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l34_G lab=PB2}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l34_S lab=VDDA}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l34_B lab=VDDA}
T {M6_6: second-stage load unit 6 of 7: 2.1 uA; gm5 about 45 uS puts the output pole near the crossover into C_PG (32-35 pF), where RZ's zero covers it} 1480 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 360 0 0 {name=M6_7 spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l35_D lab=OUT}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l35_G lab=PB2}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l35_S lab=VDDA}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l35_B lab=VDDA}
T {M6_7: second-stage load unit 7 of 7: 2.1 uA; gm5 about 45 uS puts the output pole near the crossover into C_PG (32-35 pF), where RZ's zero covers it} 1480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 480 0 0 {name=MPC spiceprefix=X model=pfet_01v8 W=16 L=2}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l36_D lab=VBC}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l36_G lab=PB2}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l36_S lab=VDDA}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l36_B lab=VDDA}
T {MPC: one PB2 unit, 0.31 uA into the cascode bias} 1480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 600 0 0 {name=MCBT spiceprefix=X model=nfet_01v8_lvt W=3 L=1}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l37_D lab=VBC}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l37_G lab=VBC}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l37_S lab=NCB}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l37_B lab=VSSA}
T {MCBT: cascode bias diode, near MC's current density} 1480 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 720 0 0 {name=MCBB spiceprefix=X model=nfet_01v8_lvt W=0.42 L=3}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l38_D lab=NCB}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l38_G lab=VBC}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l38_S lab=VSSA}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l38_B lab=VSSA}
T {MCBB: cascode bias bottom, gate with MCBT: leaves M5 a VDS near 0.13 V, so MC stays saturated at OUT = PG = 0.37 V (ss, -40 C)} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 840 0 0 {name=MIA1 spiceprefix=X model=pfet_01v8_lvt W=500 L=1 nf=20}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l39_D lab=TRIMP}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l39_G lab=INP}
C {devices/lab_pin.sym} 1460 810 0 0 {name=l39_S lab=TAIL}
C {devices/lab_pin.sym} 1460 840 0 0 {name=l39_B lab=NW}
T {MIA1: INP pair unit 1 of 4: 2000 um2 a side (0.35 mV of offset sigma), W/L 2000 in weak inversion for tail headroom; body at NW (one well for the eight units, with MFW), 0.16-0.21 V above TAIL at every supply: gm = I/(n VT) with n free of VDDA (with the body at VDDA, n followed VDDA - TAIL and moved the trim step 2.5%/V)} 1480 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MIA2 spiceprefix=X model=pfet_01v8_lvt W=500 L=1 nf=20}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l40_D lab=TRIMP}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l40_G lab=INP}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l40_S lab=TAIL}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40_B lab=NW}
T {MIA2: INP pair unit 2 of 4: 2000 um2 a side (0.35 mV of offset sigma), W/L 2000 in weak inversion for tail headroom; body at NW (one well for the eight units, with MFW), 0.16-0.21 V above TAIL at every supply: gm = I/(n VT) with n free of VDDA (with the body at VDDA, n followed VDDA - TAIL and moved the trim step 2.5%/V)} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 120 0 0 {name=MIA3 spiceprefix=X model=pfet_01v8_lvt W=500 L=1 nf=20}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l41_D lab=TRIMP}
C {devices/lab_pin.sym} 1780 120 0 1 {name=l41_G lab=INP}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l41_S lab=TAIL}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l41_B lab=NW}
T {MIA3: INP pair unit 3 of 4: 2000 um2 a side (0.35 mV of offset sigma), W/L 2000 in weak inversion for tail headroom; body at NW (one well for the eight units, with MFW), 0.16-0.21 V above TAIL at every supply: gm = I/(n VT) with n free of VDDA (with the body at VDDA, n followed VDDA - TAIL and moved the trim step 2.5%/V)} 1840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 240 0 0 {name=MIA4 spiceprefix=X model=pfet_01v8_lvt W=500 L=1 nf=20}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l42_D lab=TRIMP}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l42_G lab=INP}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l42_S lab=TAIL}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l42_B lab=NW}
T {MIA4: INP pair unit 4 of 4: 2000 um2 a side (0.35 mV of offset sigma), W/L 2000 in weak inversion for tail headroom; body at NW (one well for the eight units, with MFW), 0.16-0.21 V above TAIL at every supply: gm = I/(n VT) with n free of VDDA (with the body at VDDA, n followed VDDA - TAIL and moved the trim step 2.5%/V)} 1840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 360 0 0 {name=MIB1 spiceprefix=X model=pfet_01v8_lvt W=500 L=1 nf=20}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l43_D lab=TRIMN}
C {devices/lab_pin.sym} 1780 360 0 1 {name=l43_G lab=INN}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l43_S lab=TAIL}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l43_B lab=NW}
T {MIB1: INN pair unit 1 of 4: 2000 um2 a side (0.35 mV of offset sigma), W/L 2000 in weak inversion for tail headroom; body at NW (one well for the eight units, with MFW), 0.16-0.21 V above TAIL at every supply: gm = I/(n VT) with n free of VDDA (with the body at VDDA, n followed VDDA - TAIL and moved the trim step 2.5%/V)} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 480 0 0 {name=MIB2 spiceprefix=X model=pfet_01v8_lvt W=500 L=1 nf=20}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l44_D lab=TRIMN}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l44_G lab=INN}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l44_S lab=TAIL}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l44_B lab=NW}
T {MIB2: INN pair unit 2 of 4: 2000 um2 a side (0.35 mV of offset sigma), W/L 2000 in weak inversion for tail headroom; body at NW (one well for the eight units, with MFW), 0.16-0.21 V above TAIL at every supply: gm = I/(n VT) with n free of VDDA (with the body at VDDA, n followed VDDA - TAIL and moved the trim step 2.5%/V)} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MIB3 spiceprefix=X model=pfet_01v8_lvt W=500 L=1 nf=20}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l45_D lab=TRIMN}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l45_G lab=INN}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l45_S lab=TAIL}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l45_B lab=NW}
T {MIB3: INN pair unit 3 of 4: 2000 um2 a side (0.35 mV of offset sigma), W/L 2000 in weak inversion for tail headroom; body at NW (one well for the eight units, with MFW), 0.16-0.21 V above TAIL at every supply: gm = I/(n VT) with n free of VDDA (with the body at VDDA, n followed VDDA - TAIL and moved the trim step 2.5%/V)} 1840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 720 0 0 {name=MIB4 spiceprefix=X model=pfet_01v8_lvt W=500 L=1 nf=20}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l46_D lab=TRIMN}
C {devices/lab_pin.sym} 1780 720 0 1 {name=l46_G lab=INN}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l46_S lab=TAIL}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l46_B lab=NW}
T {MIB4: INN pair unit 4 of 4: 2000 um2 a side (0.35 mV of offset sigma), W/L 2000 in weak inversion for tail headroom; body at NW (one well for the eight units, with MFW), 0.16-0.21 V above TAIL at every supply: gm = I/(n VT) with n free of VDDA (with the body at VDDA, n followed VDDA - TAIL and moved the trim step 2.5%/V)} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 840 0 0 {name=MLB1 spiceprefix=X model=nfet_01v8_lvt W=9 L=18}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l47_D lab=TRIMN}
C {devices/lab_pin.sym} 1780 840 0 1 {name=l47_G lab=TRIMN}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l47_S lab=VSSA}
C {devices/lab_pin.sym} 1820 840 0 0 {name=l47_B lab=VSSA}
T {MLB1: load diode (INN side, TRIMN) unit 1 of 2: 324 um2 a side (0.25 mV at the input); lvt at W/L 1 keeps TRIMN near 0.43 V at ff, 85 C, pair VSD 0.21 V (body at NW)} 1840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 0 0 0 {name=MLB2 spiceprefix=X model=nfet_01v8_lvt W=9 L=18}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l48_D lab=TRIMN}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l48_G lab=TRIMN}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l48_S lab=VSSA}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l48_B lab=VSSA}
T {MLB2: load diode (INN side, TRIMN) unit 2 of 2: 324 um2 a side (0.25 mV at the input); lvt at W/L 1 keeps TRIMN near 0.43 V at ff, 85 C, pair VSD 0.21 V (body at NW)} 2200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 120 0 0 {name=MLA1 spiceprefix=X model=nfet_01v8_lvt W=9 L=18}
C {devices/lab_pin.sym} 2180 90 0 0 {name=l49_D lab=TRIMP}
C {devices/lab_pin.sym} 2140 120 0 1 {name=l49_G lab=TRIMN}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l49_S lab=VSSA}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l49_B lab=VSSA}
T {MLA1: load mirror (INP side, TRIMP, first-stage output) unit 1 of 2, matched to MLB} 2200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 240 0 0 {name=MLA2 spiceprefix=X model=nfet_01v8_lvt W=9 L=18}
C {devices/lab_pin.sym} 2180 210 0 0 {name=l50_D lab=TRIMP}
C {devices/lab_pin.sym} 2140 240 0 1 {name=l50_G lab=TRIMN}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l50_S lab=VSSA}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l50_B lab=VSSA}
T {MLA2: load mirror (INP side, TRIMP, first-stage output) unit 2 of 2, matched to MLB} 2200 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 360 0 0 {name=M5 spiceprefix=X model=nfet_01v8_lvt W=17 L=4}
C {devices/lab_pin.sym} 2180 330 0 0 {name=l51_D lab=N5}
C {devices/lab_pin.sym} 2140 360 0 1 {name=l51_G lab=TRIMP}
C {devices/lab_pin.sym} 2180 390 0 0 {name=l51_S lab=VSSA}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l51_B lab=VSSA}
T {M5: second stage: near the load's current density at 2.1 uA (systematic offset +0.09 mV at tt, +0.27 mV at ff, 85 C), 0.3 pF of gate on TRIMP} 2200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 480 0 0 {name=MC spiceprefix=X model=nfet_01v8_lvt W=20 L=1}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l52_D lab=OUT}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l52_G lab=VBC}
C {devices/lab_pin.sym} 2180 510 0 0 {name=l52_S lab=N5}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l52_B lab=VSSA}
T {MC: second-stage cascode: A0 above 90 dB at every corner, and no Miller multiplication of M5's Cgd in CMP} 2200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 600 0 0 {name=MEQ spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 2180 570 0 0 {name=l53_D lab=TRIMP}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l53_G lab=EQ}
C {devices/lab_pin.sym} 2180 630 0 0 {name=l53_S lab=OUT}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l53_B lab=VSSA}
T {MEQ: EQ: diode-connects the second stage for one cycle, so each trial starts at its own trip point; minimum size} 2200 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 720 0 0 {name=RZ spiceprefix=X model=res_high_po W=0.35 L=100}
C {devices/lab_pin.sym} 2160 750 0 0 {name=l54_M lab=NZ}
C {devices/lab_pin.sym} 2160 690 0 0 {name=l54_P lab=TRIMP}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l54_B lab=VSSA}
T {RZ: nulling resistor, about 100 kOhm: its zero (near 230 kHz with the 9 pF Cc) sits at the crossover, as C_PG (32-35 pF) puts the output pole there; and after a hold on a ramping supply it returns the stale Cc charge to TRIMP slowly enough for the ramp mirror to follow (review R28, R32; doc/failures.md)} 2200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 840 0 0 {name=CC_1 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2160 810 0 0 {name=l55_c0_1 lab=CCF}
C {devices/lab_pin.sym} 2160 870 0 0 {name=l55_c1_1 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 960 0 0 {name=CC_2 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2160 930 0 0 {name=l55_c0_2 lab=CCF}
C {devices/lab_pin.sym} 2160 990 0 0 {name=l55_c1_2 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1080 0 0 {name=CC_3 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2160 1050 0 0 {name=l55_c0_3 lab=CCF}
C {devices/lab_pin.sym} 2160 1110 0 0 {name=l55_c1_3 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1200 0 0 {name=CC_4 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2160 1170 0 0 {name=l55_c0_4 lab=CCF}
C {devices/lab_pin.sym} 2160 1230 0 0 {name=l55_c1_4 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 840 0 0 {name=CR_1 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2880 810 0 0 {name=l57_c0_1 lab=CRF}
C {devices/lab_pin.sym} 2880 870 0 0 {name=l57_c1_1 lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 960 0 0 {name=CR_2 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2880 930 0 0 {name=l57_c0_2 lab=CRF}
C {devices/lab_pin.sym} 2880 990 0 0 {name=l57_c1_2 lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1080 0 0 {name=CR_3 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2880 1050 0 0 {name=l57_c0_3 lab=CRF}
C {devices/lab_pin.sym} 2880 1110 0 0 {name=l57_c1_3 lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1200 0 0 {name=CR_4 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2880 1170 0 0 {name=l57_c0_4 lab=CRF}
C {devices/lab_pin.sym} 2880 1230 0 0 {name=l57_c1_4 lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1320 0 0 {name=CC_5 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2160 1290 0 0 {name=l55_c0_5 lab=CCF}
C {devices/lab_pin.sym} 2160 1350 0 0 {name=l55_c1_5 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1440 0 0 {name=CC_6 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2160 1410 0 0 {name=l55_c0_6 lab=CCF}
C {devices/lab_pin.sym} 2160 1470 0 0 {name=l55_c1_6 lab=NZ}
T {CC_1..CC_6: Miller capacitor, about 9 pF in six units of the generator's largest size (27.3 um; review R25): with RZ, phase margin 57-69 deg with C_PG 32-35 pF at every corner and crossing, where 6 pF gave 31-46 (review R28); 12 pF gave 72-82 but slewed too slowly from start-up at ss_cold (doc/failures.md); top plate (metal 4) on CCF, the plate that floats in CMP, for the least stray charge} 2200 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1320 0 0 {name=CR_5 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2880 1290 0 0 {name=l57_c0_5 lab=CRF}
C {devices/lab_pin.sym} 2880 1350 0 0 {name=l57_c1_5 lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1440 0 0 {name=CR_6 spiceprefix=X model=cap_mim_m3_1 W=27.3 L=27.3 MF=1}
C {devices/lab_pin.sym} 2880 1410 0 0 {name=l57_c0_6 lab=CRF}
C {devices/lab_pin.sym} 2880 1470 0 0 {name=l57_c1_6 lab=X}
T {CR_1..CR_6: replica of CC, unit for unit, from VDDA (through MSR) into the diode MX: while VDDA ramps, OUT = PG follows it and CC feeds Cc dVDDA/dt into TRIMP; MY sinks the same current from TRIMP, so the pair needs no input error to supply it (review R16, doc/failures.md)} 2920 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 3600 360 0 0 {name=DSR spiceprefix=X model=diode_pw2nd_05v5 area=0.2025 perim=1.8}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l_DSR_c lab=CMP}
C {devices/lab_pin.sym} 3600 390 0 0 {name=l_DSR_a lab=VSSA}
C {sky130_fd_pr/diode.sym} 3600 480 0 0 {name=DSC spiceprefix=X model=diode_pw2nd_05v5 area=0.2025 perim=1.8}
C {devices/lab_pin.sym} 3600 450 0 0 {name=l_DSC_c lab=CMPB}
C {devices/lab_pin.sym} 3600 510 0 0 {name=l_DSC_a lab=VSSA}
C {sky130_fd_pr/diode.sym} 3600 600 0 0 {name=DEQ spiceprefix=X model=diode_pw2nd_05v5 area=0.2025 perim=1.8}
C {devices/lab_pin.sym} 3600 570 0 0 {name=l_DEQ_c lab=EQ}
C {devices/lab_pin.sym} 3600 630 0 0 {name=l_DEQ_a lab=VSSA}
T {DSR, DSC, DEQ: antenna diodes (kit diode_pw2nd_05v5, 0.45 um square, to VSSA; area in um^2 and perim in um, as the combined models read them with scale 1u: the symbol's default area=1e12 would model a square metre) on the port nets CMP, CMPB and EQ, which reach only one small switch gate in the cell (MSR, MSC, MEQ): their wiring broke the kit's antenna ratio (review R26)} 3640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MSR spiceprefix=X model=pfet_01v8 W=0.42 L=0.35}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l58_S lab=VDDA}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l58_G lab=CMP}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l58_D lab=CRF}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l58_B lab=VDDA}
T {MSR: CR's switch at the VDDA end, open in CMP as CC's is (MSC): in compare mode there is no Cc current to cancel, and CR would feed the ramp's current into the comparison; both plates then float with their run-mode charge, and their kicks at the release cancel through the mirror; W 0.42, L 0.35 so that it leaks little into the floating plate while held off in CMP (review R24)} 2920 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=MBX spiceprefix=X model=pfet_01v8 W=1 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 3260 -30 0 0 {name=l_MBX_S lab=VDDA}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l_MBX_G lab=PG}
C {devices/lab_pin.sym} 3260 30 0 0 {name=l_MBX_D lab=X}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l_MBX_B lab=VDDA}
T {MBX: bias of the ramp mirror, a narrow PG-family copy (about 80 nA at tt): keeps MX out of its zero-current state, so its current follows CR's within a few us (with no bias the tail decays as 1/t and left 1.6 LSB after the ramp)} 3280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 120 0 0 {name=MX spiceprefix=X model=nfet_01v8 W=2 L=8 nf=1 mult=1}
C {devices/lab_pin.sym} 3260 90 0 0 {name=l_MX_D lab=X}
C {devices/lab_pin.sym} 3220 120 0 1 {name=l_MX_G lab=X}
C {devices/lab_pin.sym} 3260 150 0 0 {name=l_MX_S lab=VSSA}
C {devices/lab_pin.sym} 3260 120 0 0 {name=l_MX_B lab=VSSA}
T {MX: ramp mirror's diode, weak inversion; W2/L8 for matching with MY} 3280 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 240 0 0 {name=MY spiceprefix=X model=nfet_01v8 W=2 L=8 nf=1 mult=1}
C {devices/lab_pin.sym} 3260 210 0 0 {name=l_MY_D lab=TRIMP}
C {devices/lab_pin.sym} 3220 240 0 1 {name=l_MY_G lab=X}
C {devices/lab_pin.sym} 3260 270 0 0 {name=l_MY_S lab=VSSA}
C {devices/lab_pin.sym} 3260 240 0 0 {name=l_MY_B lab=VSSA}
T {MY: ramp mirror's output: sinks MBX's bias plus CR's ramp current from TRIMP} 3280 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MBX2 spiceprefix=X model=pfet_01v8 W=1 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l_MBX2_S lab=VDDA}
C {devices/lab_pin.sym} 3580 0 0 1 {name=l_MBX2_G lab=PG}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l_MBX2_D lab=X2}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l_MBX2_B lab=VDDA}
T {MBX2: bias of the balancing diode, equal to MBX} 3640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 120 0 0 {name=MX2 spiceprefix=X model=nfet_01v8 W=2 L=8 nf=1 mult=1}
C {devices/lab_pin.sym} 3620 90 0 0 {name=l_MX2_D lab=X2}
C {devices/lab_pin.sym} 3580 120 0 1 {name=l_MX2_G lab=X2}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l_MX2_S lab=VSSA}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l_MX2_B lab=VSSA}
T {MX2: balancing diode, equal to MX} 3640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=MY2 spiceprefix=X model=nfet_01v8 W=2 L=8 nf=1 mult=1}
C {devices/lab_pin.sym} 3620 210 0 0 {name=l_MY2_D lab=TRIMN}
C {devices/lab_pin.sym} 3580 240 0 1 {name=l_MY2_G lab=X2}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l_MY2_S lab=VSSA}
C {devices/lab_pin.sym} 3620 240 0 0 {name=l_MY2_B lab=VSSA}
T {MY2: sinks the same bias from TRIMN as MY does from TRIMP, so the first stage stays balanced; what mismatch leaves is a static offset, the same in CMP and run mode, which the trim removes} 3640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MSC spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l56_D lab=OUT}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l56_G lab=CMPB}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l56_S lab=CCF}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l56_B lab=VSSA}
T {MSC: Cc switch at the OUT end, open in CMP: the plate then floats with its run-mode charge and stays within 0 to VDDA; NMOS conducts at OUT = PG (0.37-0.93 V)} 2560 -20 0 0 0.2 0.2 {}
T {ota: two-stage Miller OTA of sievetrimref (first cut).
Run mode (CMP=0, CMPB=VDDA, EQ=0): INP=VB, INN=VA, OUT drives PG through HOLD; OUT rises when INP rises.
First stage: lvt PMOS pair in weak inversion, body at NW; lvt NMOS mirror load, TRIMN = diode node (INN side),
TRIMP = first-stage output (INP side). Current sunk from TRIMP drives OUT higher (trim_dac OUTP goes to TRIMP).
Second stage: M5 with cascode MC, load M6 from PB2. Tail from PB. PB and PB2 are the OTA's own diodes fed by
two PG-family units through MN1-MN3; nothing is biased from PG directly (review R4).
Supply-free trim step (review R3): the step is I_unit/gm1 with gm1 = I_tail/(n VT), so I_tail must follow the PG
copies as the DAC's unit does. MN2 and MN3 are cascoded (MNC2, MNC3, gate NCAS from a third PG unit), the tail
and its PB units are cascoded alike (MTC, MPBC, gate PC), so MT and MPB share one VDS, and the pair's body is
NW, a follower of INN a fixed VSB above TAIL. I_unit/I_tail then moves 0.07% over 1.62-1.98 V (was 4%).
CMP mode (CMP=VDDA, CMPB=0): MSC opens Cc at the OUT end; EQ=1 diode-connects the second stage (TRIMP to OUT)
for one cycle, so each trial starts at the trip point; CMP opens MSR, the replica CR's switch, as CMPB opens MSC.
CMP, CMPB and EQ reach only switch gates here, so each has an antenna diode (DSR, DSC, DEQ).
Supply current about 6.9 uA at tt (ota_ol bench).} -200 -420 0 0 0.3 0.3 {}

