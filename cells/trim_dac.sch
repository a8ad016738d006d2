v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=D0}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=D1}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=D2}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=D3}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=D4}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=D5}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=OUTP}
C {devices/iopin.sym} -200 200 0 0 {name=p10 lab=OUTN}
C {devices/iopin.sym} -200 220 0 0 {name=p11 lab=CMP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPG spiceprefix=X model=pfet_01v8 W=4 L=16}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_D lab=ND2}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_G lab=PG}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_S lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_B lab=VDDA}
T {MPG: the one PG-family unit (W4/L16, about 0.31 uA): the DAC reference tracks the core current, and PG carries one unit of gate only (review R13)} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MD2_1 spiceprefix=X model=nfet_01v8 W=28 L=4}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1_D lab=ND2}
C {devices/lab_pin.sym} -20 120 0 1 {name=l1_G lab=ND2}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1_S lab=VSSA}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1_B lab=VSSA}
T {MD2_1: reference diode 1 of 4: W/L 28 in all, 224x a unit, so a unit carries about 1.38 nA; L=4 keeps the diode small and fed by the full 0.31 uA, so ND2 (the units' gates) settles in microseconds} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MD2_2 spiceprefix=X model=nfet_01v8 W=28 L=4}
C {devices/lab_pin.sym} 20 210 0 0 {name=l2_D lab=ND2}
C {devices/lab_pin.sym} -20 240 0 1 {name=l2_G lab=ND2}
C {devices/lab_pin.sym} 20 270 0 0 {name=l2_S lab=VSSA}
C {devices/lab_pin.sym} 20 240 0 0 {name=l2_B lab=VSSA}
T {MD2_2: reference diode 2 of 4: W/L 28 in all, 224x a unit, so a unit carries about 1.38 nA; L=4 keeps the diode small and fed by the full 0.31 uA, so ND2 (the units' gates) settles in microseconds} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MD2_3 spiceprefix=X model=nfet_01v8 W=28 L=4}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3_D lab=ND2}
C {devices/lab_pin.sym} -20 360 0 1 {name=l3_G lab=ND2}
C {devices/lab_pin.sym} 20 390 0 0 {name=l3_S lab=VSSA}
C {devices/lab_pin.sym} 20 360 0 0 {name=l3_B lab=VSSA}
T {MD2_3: reference diode 3 of 4: W/L 28 in all, 224x a unit, so a unit carries about 1.38 nA; L=4 keeps the diode small and fed by the full 0.31 uA, so ND2 (the units' gates) settles in microseconds} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MD2_4 spiceprefix=X model=nfet_01v8 W=28 L=4}
C {devices/lab_pin.sym} 20 450 0 0 {name=l4_D lab=ND2}
C {devices/lab_pin.sym} -20 480 0 1 {name=l4_G lab=ND2}
C {devices/lab_pin.sym} 20 510 0 0 {name=l4_S lab=VSSA}
C {devices/lab_pin.sym} 20 480 0 0 {name=l4_B lab=VSSA}
T {MD2_4: reference diode 4 of 4: W/L 28 in all, 224x a unit, so a unit carries about 1.38 nA; L=4 keeps the diode small and fed by the full 0.31 uA, so ND2 (the units' gates) settles in microseconds} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU0_1 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 20 570 0 0 {name=l5_D lab=U0}
C {devices/lab_pin.sym} -20 600 0 1 {name=l5_G lab=ND2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l5_S lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l5_B lab=VSSA}
T {MU0_1: bit 0 unit 1 of 1: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MU1_1 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 20 690 0 0 {name=l6_D lab=U1}
C {devices/lab_pin.sym} -20 720 0 1 {name=l6_G lab=ND2}
C {devices/lab_pin.sym} 20 750 0 0 {name=l6_S lab=VSSA}
C {devices/lab_pin.sym} 20 720 0 0 {name=l6_B lab=VSSA}
T {MU1_1: bit 1 unit 1 of 2: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MU1_2 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 20 810 0 0 {name=l7_D lab=U1}
C {devices/lab_pin.sym} -20 840 0 1 {name=l7_G lab=ND2}
C {devices/lab_pin.sym} 20 870 0 0 {name=l7_S lab=VSSA}
C {devices/lab_pin.sym} 20 840 0 0 {name=l7_B lab=VSSA}
T {MU1_2: bit 1 unit 2 of 2: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MU2_1 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l8_D lab=U2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8_G lab=ND2}
C {devices/lab_pin.sym} 380 30 0 0 {name=l8_S lab=VSSA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8_B lab=VSSA}
T {MU2_1: bit 2 unit 1 of 4: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=MU2_2 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 380 90 0 0 {name=l9_D lab=U2}
C {devices/lab_pin.sym} 340 120 0 1 {name=l9_G lab=ND2}
C {devices/lab_pin.sym} 380 150 0 0 {name=l9_S lab=VSSA}
C {devices/lab_pin.sym} 380 120 0 0 {name=l9_B lab=VSSA}
T {MU2_2: bit 2 unit 2 of 4: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=MU2_3 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 380 210 0 0 {name=l10_D lab=U2}
C {devices/lab_pin.sym} 340 240 0 1 {name=l10_G lab=ND2}
C {devices/lab_pin.sym} 380 270 0 0 {name=l10_S lab=VSSA}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10_B lab=VSSA}
T {MU2_3: bit 2 unit 3 of 4: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=MU2_4 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 380 330 0 0 {name=l11_D lab=U2}
C {devices/lab_pin.sym} 340 360 0 1 {name=l11_G lab=ND2}
C {devices/lab_pin.sym} 380 390 0 0 {name=l11_S lab=VSSA}
C {devices/lab_pin.sym} 380 360 0 0 {name=l11_B lab=VSSA}
T {MU2_4: bit 2 unit 4 of 4: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=MU3_1 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 380 450 0 0 {name=l12_D lab=U3}
C {devices/lab_pin.sym} 340 480 0 1 {name=l12_G lab=ND2}
C {devices/lab_pin.sym} 380 510 0 0 {name=l12_S lab=VSSA}
C {devices/lab_pin.sym} 380 480 0 0 {name=l12_B lab=VSSA}
T {MU3_1: bit 3 unit 1 of 8: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=MU3_2 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 380 570 0 0 {name=l13_D lab=U3}
C {devices/lab_pin.sym} 340 600 0 1 {name=l13_G lab=ND2}
C {devices/lab_pin.sym} 380 630 0 0 {name=l13_S lab=VSSA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13_B lab=VSSA}
T {MU3_2: bit 3 unit 2 of 8: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MU3_3 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 380 690 0 0 {name=l14_D lab=U3}
C {devices/lab_pin.sym} 340 720 0 1 {name=l14_G lab=ND2}
C {devices/lab_pin.sym} 380 750 0 0 {name=l14_S lab=VSSA}
C {devices/lab_pin.sym} 380 720 0 0 {name=l14_B lab=VSSA}
T {MU3_3: bit 3 unit 3 of 8: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 840 0 0 {name=MU3_4 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 380 810 0 0 {name=l15_D lab=U3}
C {devices/lab_pin.sym} 340 840 0 1 {name=l15_G lab=ND2}
C {devices/lab_pin.sym} 380 870 0 0 {name=l15_S lab=VSSA}
C {devices/lab_pin.sym} 380 840 0 0 {name=l15_B lab=VSSA}
T {MU3_4: bit 3 unit 4 of 8: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MU3_5 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l16_D lab=U3}
C {devices/lab_pin.sym} 700 0 0 1 {name=l16_G lab=ND2}
C {devices/lab_pin.sym} 740 30 0 0 {name=l16_S lab=VSSA}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16_B lab=VSSA}
T {MU3_5: bit 3 unit 5 of 8: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MU3_6 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 740 90 0 0 {name=l17_D lab=U3}
C {devices/lab_pin.sym} 700 120 0 1 {name=l17_G lab=ND2}
C {devices/lab_pin.sym} 740 150 0 0 {name=l17_S lab=VSSA}
C {devices/lab_pin.sym} 740 120 0 0 {name=l17_B lab=VSSA}
T {MU3_6: bit 3 unit 6 of 8: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MU3_7 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 740 210 0 0 {name=l18_D lab=U3}
C {devices/lab_pin.sym} 700 240 0 1 {name=l18_G lab=ND2}
C {devices/lab_pin.sym} 740 270 0 0 {name=l18_S lab=VSSA}
C {devices/lab_pin.sym} 740 240 0 0 {name=l18_B lab=VSSA}
T {MU3_7: bit 3 unit 7 of 8: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 760 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=MU3_8 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 740 330 0 0 {name=l19_D lab=U3}
C {devices/lab_pin.sym} 700 360 0 1 {name=l19_G lab=ND2}
C {devices/lab_pin.sym} 740 390 0 0 {name=l19_S lab=VSSA}
C {devices/lab_pin.sym} 740 360 0 0 {name=l19_B lab=VSSA}
T {MU3_8: bit 3 unit 8 of 8: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MU4_1 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 740 450 0 0 {name=l20_D lab=U4}
C {devices/lab_pin.sym} 700 480 0 1 {name=l20_G lab=ND2}
C {devices/lab_pin.sym} 740 510 0 0 {name=l20_S lab=VSSA}
C {devices/lab_pin.sym} 740 480 0 0 {name=l20_B lab=VSSA}
T {MU4_1: bit 4 unit 1 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MU4_2 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 740 570 0 0 {name=l21_D lab=U4}
C {devices/lab_pin.sym} 700 600 0 1 {name=l21_G lab=ND2}
C {devices/lab_pin.sym} 740 630 0 0 {name=l21_S lab=VSSA}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_B lab=VSSA}
T {MU4_2: bit 4 unit 2 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MU4_3 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 740 690 0 0 {name=l22_D lab=U4}
C {devices/lab_pin.sym} 700 720 0 1 {name=l22_G lab=ND2}
C {devices/lab_pin.sym} 740 750 0 0 {name=l22_S lab=VSSA}
C {devices/lab_pin.sym} 740 720 0 0 {name=l22_B lab=VSSA}
T {MU4_3: bit 4 unit 3 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 840 0 0 {name=MU4_4 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 740 810 0 0 {name=l23_D lab=U4}
C {devices/lab_pin.sym} 700 840 0 1 {name=l23_G lab=ND2}
C {devices/lab_pin.sym} 740 870 0 0 {name=l23_S lab=VSSA}
C {devices/lab_pin.sym} 740 840 0 0 {name=l23_B lab=VSSA}
T {MU4_4: bit 4 unit 4 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MU4_5 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l24_D lab=U4}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24_G lab=ND2}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l24_S lab=VSSA}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l24_B lab=VSSA}
T {MU4_5: bit 4 unit 5 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 120 0 0 {name=MU4_6 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l25_D lab=U4}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l25_G lab=ND2}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l25_S lab=VSSA}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l25_B lab=VSSA}
T {MU4_6: bit 4 unit 6 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MU4_7 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l26_D lab=U4}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l26_G lab=ND2}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l26_S lab=VSSA}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l26_B lab=VSSA}
T {MU4_7: bit 4 unit 7 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 360 0 0 {name=MU4_8 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l27_D lab=U4}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l27_G lab=ND2}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l27_S lab=VSSA}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l27_B lab=VSSA}
T {MU4_8: bit 4 unit 8 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 480 0 0 {name=MU4_9 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l28_D lab=U4}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l28_G lab=ND2}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l28_S lab=VSSA}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l28_B lab=VSSA}
T {MU4_9: bit 4 unit 9 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=MU4_10 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l29_D lab=U4}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l29_G lab=ND2}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l29_S lab=VSSA}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l29_B lab=VSSA}
T {MU4_10: bit 4 unit 10 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 720 0 0 {name=MU4_11 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l30_D lab=U4}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l30_G lab=ND2}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l30_S lab=VSSA}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l30_B lab=VSSA}
T {MU4_11: bit 4 unit 11 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 840 0 0 {name=MU4_12 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l31_D lab=U4}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l31_G lab=ND2}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l31_S lab=VSSA}
C {devices/lab_pin.sym} 1100 840 0 0 {name=l31_B lab=VSSA}
T {MU4_12: bit 4 unit 12 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MU4_13 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l32_D lab=U4}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32_G lab=ND2}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l32_S lab=VSSA}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l32_B lab=VSSA}
T {MU4_13: bit 4 unit 13 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=MU4_14 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l33_D lab=U4}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l33_G lab=ND2}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l33_S lab=VSSA}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l33_B lab=VSSA}
T {MU4_14: bit 4 unit 14 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1480 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MU4_15 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l34_D lab=U4}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l34_G lab=ND2}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l34_S lab=VSSA}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l34_B lab=VSSA}
T {MU4_15: bit 4 unit 15 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1480 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 360 0 0 {name=MU4_16 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l35_D lab=U4}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l35_G lab=ND2}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l35_S lab=VSSA}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l35_B lab=VSSA}
T {MU4_16: bit 4 unit 16 of 16: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=MU5_1 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l36_D lab=U5}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l36_G lab=ND2}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l36_S lab=VSSA}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l36_B lab=VSSA}
T {MU5_1: bit 5 unit 1 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MU5_2 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l37_D lab=U5}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l37_G lab=ND2}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l37_S lab=VSSA}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l37_B lab=VSSA}
T {MU5_2: bit 5 unit 2 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1480 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MU5_3 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l38_D lab=U5}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l38_G lab=ND2}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l38_S lab=VSSA}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l38_B lab=VSSA}
T {MU5_3: bit 5 unit 3 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 840 0 0 {name=MU5_4 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1460 810 0 0 {name=l39_D lab=U5}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l39_G lab=ND2}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l39_S lab=VSSA}
C {devices/lab_pin.sym} 1460 840 0 0 {name=l39_B lab=VSSA}
T {MU5_4: bit 5 unit 4 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1480 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MU5_5 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l40_D lab=U5}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l40_G lab=ND2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l40_S lab=VSSA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40_B lab=VSSA}
T {MU5_5: bit 5 unit 5 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MU5_6 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l41_D lab=U5}
C {devices/lab_pin.sym} 1780 120 0 1 {name=l41_G lab=ND2}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l41_S lab=VSSA}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l41_B lab=VSSA}
T {MU5_6: bit 5 unit 6 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MU5_7 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l42_D lab=U5}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l42_G lab=ND2}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l42_S lab=VSSA}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l42_B lab=VSSA}
T {MU5_7: bit 5 unit 7 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MU5_8 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l43_D lab=U5}
C {devices/lab_pin.sym} 1780 360 0 1 {name=l43_G lab=ND2}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l43_S lab=VSSA}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l43_B lab=VSSA}
T {MU5_8: bit 5 unit 8 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MU5_9 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l44_D lab=U5}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l44_G lab=ND2}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l44_S lab=VSSA}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l44_B lab=VSSA}
T {MU5_9: bit 5 unit 9 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MU5_10 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l45_D lab=U5}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l45_G lab=ND2}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l45_S lab=VSSA}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l45_B lab=VSSA}
T {MU5_10: bit 5 unit 10 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MU5_11 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l46_D lab=U5}
C {devices/lab_pin.sym} 1780 720 0 1 {name=l46_G lab=ND2}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l46_S lab=VSSA}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l46_B lab=VSSA}
T {MU5_11: bit 5 unit 11 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 840 0 0 {name=MU5_12 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l47_D lab=U5}
C {devices/lab_pin.sym} 1780 840 0 1 {name=l47_G lab=ND2}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l47_S lab=VSSA}
C {devices/lab_pin.sym} 1820 840 0 0 {name=l47_B lab=VSSA}
T {MU5_12: bit 5 unit 12 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 1840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=MU5_13 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l48_D lab=U5}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l48_G lab=ND2}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l48_S lab=VSSA}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l48_B lab=VSSA}
T {MU5_13: bit 5 unit 13 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 120 0 0 {name=MU5_14 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2180 90 0 0 {name=l49_D lab=U5}
C {devices/lab_pin.sym} 2140 120 0 1 {name=l49_G lab=ND2}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l49_S lab=VSSA}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l49_B lab=VSSA}
T {MU5_14: bit 5 unit 14 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 240 0 0 {name=MU5_15 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2180 210 0 0 {name=l50_D lab=U5}
C {devices/lab_pin.sym} 2140 240 0 1 {name=l50_G lab=ND2}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l50_S lab=VSSA}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l50_B lab=VSSA}
T {MU5_15: bit 5 unit 15 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2200 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 360 0 0 {name=MU5_16 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2180 330 0 0 {name=l51_D lab=U5}
C {devices/lab_pin.sym} 2140 360 0 1 {name=l51_G lab=ND2}
C {devices/lab_pin.sym} 2180 390 0 0 {name=l51_S lab=VSSA}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l51_B lab=VSSA}
T {MU5_16: bit 5 unit 16 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=MU5_17 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l52_D lab=U5}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l52_G lab=ND2}
C {devices/lab_pin.sym} 2180 510 0 0 {name=l52_S lab=VSSA}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l52_B lab=VSSA}
T {MU5_17: bit 5 unit 17 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 600 0 0 {name=MU5_18 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2180 570 0 0 {name=l53_D lab=U5}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l53_G lab=ND2}
C {devices/lab_pin.sym} 2180 630 0 0 {name=l53_S lab=VSSA}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l53_B lab=VSSA}
T {MU5_18: bit 5 unit 18 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2200 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 720 0 0 {name=MU5_19 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2180 690 0 0 {name=l54_D lab=U5}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l54_G lab=ND2}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l54_S lab=VSSA}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l54_B lab=VSSA}
T {MU5_19: bit 5 unit 19 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 840 0 0 {name=MU5_20 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2180 810 0 0 {name=l55_D lab=U5}
C {devices/lab_pin.sym} 2140 840 0 1 {name=l55_G lab=ND2}
C {devices/lab_pin.sym} 2180 870 0 0 {name=l55_S lab=VSSA}
C {devices/lab_pin.sym} 2180 840 0 0 {name=l55_B lab=VSSA}
T {MU5_20: bit 5 unit 20 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2200 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MU5_21 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l56_D lab=U5}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l56_G lab=ND2}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l56_S lab=VSSA}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l56_B lab=VSSA}
T {MU5_21: bit 5 unit 21 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 120 0 0 {name=MU5_22 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2540 90 0 0 {name=l57_D lab=U5}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l57_G lab=ND2}
C {devices/lab_pin.sym} 2540 150 0 0 {name=l57_S lab=VSSA}
C {devices/lab_pin.sym} 2540 120 0 0 {name=l57_B lab=VSSA}
T {MU5_22: bit 5 unit 22 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 240 0 0 {name=MU5_23 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2540 210 0 0 {name=l58_D lab=U5}
C {devices/lab_pin.sym} 2500 240 0 1 {name=l58_G lab=ND2}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l58_S lab=VSSA}
C {devices/lab_pin.sym} 2540 240 0 0 {name=l58_B lab=VSSA}
T {MU5_23: bit 5 unit 23 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 360 0 0 {name=MU5_24 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l59_D lab=U5}
C {devices/lab_pin.sym} 2500 360 0 1 {name=l59_G lab=ND2}
C {devices/lab_pin.sym} 2540 390 0 0 {name=l59_S lab=VSSA}
C {devices/lab_pin.sym} 2540 360 0 0 {name=l59_B lab=VSSA}
T {MU5_24: bit 5 unit 24 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 480 0 0 {name=MU5_25 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2540 450 0 0 {name=l60_D lab=U5}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l60_G lab=ND2}
C {devices/lab_pin.sym} 2540 510 0 0 {name=l60_S lab=VSSA}
C {devices/lab_pin.sym} 2540 480 0 0 {name=l60_B lab=VSSA}
T {MU5_25: bit 5 unit 25 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=MU5_26 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2540 570 0 0 {name=l61_D lab=U5}
C {devices/lab_pin.sym} 2500 600 0 1 {name=l61_G lab=ND2}
C {devices/lab_pin.sym} 2540 630 0 0 {name=l61_S lab=VSSA}
C {devices/lab_pin.sym} 2540 600 0 0 {name=l61_B lab=VSSA}
T {MU5_26: bit 5 unit 26 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 720 0 0 {name=MU5_27 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2540 690 0 0 {name=l62_D lab=U5}
C {devices/lab_pin.sym} 2500 720 0 1 {name=l62_G lab=ND2}
C {devices/lab_pin.sym} 2540 750 0 0 {name=l62_S lab=VSSA}
C {devices/lab_pin.sym} 2540 720 0 0 {name=l62_B lab=VSSA}
T {MU5_27: bit 5 unit 27 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2560 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 840 0 0 {name=MU5_28 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2540 810 0 0 {name=l63_D lab=U5}
C {devices/lab_pin.sym} 2500 840 0 1 {name=l63_G lab=ND2}
C {devices/lab_pin.sym} 2540 870 0 0 {name=l63_S lab=VSSA}
C {devices/lab_pin.sym} 2540 840 0 0 {name=l63_B lab=VSSA}
T {MU5_28: bit 5 unit 28 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MU5_29 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l64_D lab=U5}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l64_G lab=ND2}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l64_S lab=VSSA}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l64_B lab=VSSA}
T {MU5_29: bit 5 unit 29 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2920 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 120 0 0 {name=MU5_30 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2900 90 0 0 {name=l65_D lab=U5}
C {devices/lab_pin.sym} 2860 120 0 1 {name=l65_G lab=ND2}
C {devices/lab_pin.sym} 2900 150 0 0 {name=l65_S lab=VSSA}
C {devices/lab_pin.sym} 2900 120 0 0 {name=l65_B lab=VSSA}
T {MU5_30: bit 5 unit 30 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2920 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 240 0 0 {name=MU5_31 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2900 210 0 0 {name=l66_D lab=U5}
C {devices/lab_pin.sym} 2860 240 0 1 {name=l66_G lab=ND2}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l66_S lab=VSSA}
C {devices/lab_pin.sym} 2900 240 0 0 {name=l66_B lab=VSSA}
T {MU5_31: bit 5 unit 31 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2920 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 360 0 0 {name=MU5_32 spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l67_D lab=U5}
C {devices/lab_pin.sym} 2860 360 0 1 {name=l67_G lab=ND2}
C {devices/lab_pin.sym} 2900 390 0 0 {name=l67_S lab=VSSA}
C {devices/lab_pin.sym} 2900 360 0 0 {name=l67_B lab=VSSA}
T {MU5_32: bit 5 unit 32 of 32: W2/L16 (32 um2): about 2% current sigma in weak inversion, DNL below 0.25 LSB in 10 mismatch seeds at tt} 2920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 480 0 0 {name=MIP0 spiceprefix=X model=pfet_01v8 W=0.42 L=0.35}
C {devices/lab_pin.sym} 2900 510 0 0 {name=l68_D lab=D0B}
C {devices/lab_pin.sym} 2860 480 0 1 {name=l68_G lab=D0}
C {devices/lab_pin.sym} 2900 450 0 0 {name=l68_S lab=VDDA}
C {devices/lab_pin.sym} 2900 480 0 0 {name=l68_B lab=VDDA}
T {MIP0: bit 0 inverter; L 0.35 um as this PMOS is held off in run mode while its bit is 1 (at L 0.15 about 24 nA each at ff_hot, 85 C: review R24)} 2920 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 600 0 0 {name=MIN0 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 2900 570 0 0 {name=l69_D lab=D0B}
C {devices/lab_pin.sym} 2860 600 0 1 {name=l69_G lab=D0}
C {devices/lab_pin.sym} 2900 630 0 0 {name=l69_S lab=VSSA}
C {devices/lab_pin.sym} 2900 600 0 0 {name=l69_B lab=VSSA}
T {MIN0: bit 0 inverter, minimum size} 2920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 720 0 0 {name=MSP0 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 2900 690 0 0 {name=l70_D lab=OUTP}
C {devices/lab_pin.sym} 2860 720 0 1 {name=l70_G lab=D0}
C {devices/lab_pin.sym} 2900 750 0 0 {name=l70_S lab=U0}
C {devices/lab_pin.sym} 2900 720 0 0 {name=l70_B lab=VSSA}
T {MSP0: bit 0 steering switch to OUTP (D0=1): a higher code sinks more from OUTP} 2920 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 840 0 0 {name=MSN0 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 2900 810 0 0 {name=l71_D lab=OUTN}
C {devices/lab_pin.sym} 2860 840 0 1 {name=l71_G lab=D0B}
C {devices/lab_pin.sym} 2900 870 0 0 {name=l71_S lab=U0}
C {devices/lab_pin.sym} 2900 840 0 0 {name=l71_B lab=VSSA}
T {MSN0: bit 0 steering switch to OUTN (D0=0)} 2920 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=MIP1 spiceprefix=X model=pfet_01v8 W=0.42 L=0.35}
C {devices/lab_pin.sym} 3260 30 0 0 {name=l72_D lab=D1B}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l72_G lab=D1}
C {devices/lab_pin.sym} 3260 -30 0 0 {name=l72_S lab=VDDA}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l72_B lab=VDDA}
T {MIP1: bit 1 inverter; L 0.35 um as this PMOS is held off in run mode while its bit is 1 (at L 0.15 about 24 nA each at ff_hot, 85 C: review R24)} 3280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 120 0 0 {name=MIN1 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3260 90 0 0 {name=l73_D lab=D1B}
C {devices/lab_pin.sym} 3220 120 0 1 {name=l73_G lab=D1}
C {devices/lab_pin.sym} 3260 150 0 0 {name=l73_S lab=VSSA}
C {devices/lab_pin.sym} 3260 120 0 0 {name=l73_B lab=VSSA}
T {MIN1: bit 1 inverter, minimum size} 3280 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 240 0 0 {name=MSP1 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3260 210 0 0 {name=l74_D lab=OUTP}
C {devices/lab_pin.sym} 3220 240 0 1 {name=l74_G lab=D1}
C {devices/lab_pin.sym} 3260 270 0 0 {name=l74_S lab=U1}
C {devices/lab_pin.sym} 3260 240 0 0 {name=l74_B lab=VSSA}
T {MSP1: bit 1 steering switch to OUTP (D1=1): a higher code sinks more from OUTP} 3280 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 360 0 0 {name=MSN1 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3260 330 0 0 {name=l75_D lab=OUTN}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l75_G lab=D1B}
C {devices/lab_pin.sym} 3260 390 0 0 {name=l75_S lab=U1}
C {devices/lab_pin.sym} 3260 360 0 0 {name=l75_B lab=VSSA}
T {MSN1: bit 1 steering switch to OUTN (D1=0)} 3280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 480 0 0 {name=MIP2 spiceprefix=X model=pfet_01v8 W=0.42 L=0.35}
C {devices/lab_pin.sym} 3260 510 0 0 {name=l76_D lab=D2B}
C {devices/lab_pin.sym} 3220 480 0 1 {name=l76_G lab=D2}
C {devices/lab_pin.sym} 3260 450 0 0 {name=l76_S lab=VDDA}
C {devices/lab_pin.sym} 3260 480 0 0 {name=l76_B lab=VDDA}
T {MIP2: bit 2 inverter; L 0.35 um as this PMOS is held off in run mode while its bit is 1 (at L 0.15 about 24 nA each at ff_hot, 85 C: review R24)} 3280 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 600 0 0 {name=MIN2 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3260 570 0 0 {name=l77_D lab=D2B}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l77_G lab=D2}
C {devices/lab_pin.sym} 3260 630 0 0 {name=l77_S lab=VSSA}
C {devices/lab_pin.sym} 3260 600 0 0 {name=l77_B lab=VSSA}
T {MIN2: bit 2 inverter, minimum size} 3280 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 720 0 0 {name=MSP2 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3260 690 0 0 {name=l78_D lab=OUTP}
C {devices/lab_pin.sym} 3220 720 0 1 {name=l78_G lab=D2}
C {devices/lab_pin.sym} 3260 750 0 0 {name=l78_S lab=U2}
C {devices/lab_pin.sym} 3260 720 0 0 {name=l78_B lab=VSSA}
T {MSP2: bit 2 steering switch to OUTP (D2=1): a higher code sinks more from OUTP} 3280 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 840 0 0 {name=MSN2 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3260 810 0 0 {name=l79_D lab=OUTN}
C {devices/lab_pin.sym} 3220 840 0 1 {name=l79_G lab=D2B}
C {devices/lab_pin.sym} 3260 870 0 0 {name=l79_S lab=U2}
C {devices/lab_pin.sym} 3260 840 0 0 {name=l79_B lab=VSSA}
T {MSN2: bit 2 steering switch to OUTN (D2=0)} 3280 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MIP3 spiceprefix=X model=pfet_01v8 W=0.42 L=0.35}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l80_D lab=D3B}
C {devices/lab_pin.sym} 3580 0 0 1 {name=l80_G lab=D3}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l80_S lab=VDDA}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l80_B lab=VDDA}
T {MIP3: bit 3 inverter; L 0.35 um as this PMOS is held off in run mode while its bit is 1 (at L 0.15 about 24 nA each at ff_hot, 85 C: review R24)} 3640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 120 0 0 {name=MIN3 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3620 90 0 0 {name=l81_D lab=D3B}
C {devices/lab_pin.sym} 3580 120 0 1 {name=l81_G lab=D3}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l81_S lab=VSSA}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l81_B lab=VSSA}
T {MIN3: bit 3 inverter, minimum size} 3640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=MSP3 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3620 210 0 0 {name=l82_D lab=OUTP}
C {devices/lab_pin.sym} 3580 240 0 1 {name=l82_G lab=D3}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l82_S lab=U3}
C {devices/lab_pin.sym} 3620 240 0 0 {name=l82_B lab=VSSA}
T {MSP3: bit 3 steering switch to OUTP (D3=1): a higher code sinks more from OUTP} 3640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 360 0 0 {name=MSN3 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l83_D lab=OUTN}
C {devices/lab_pin.sym} 3580 360 0 1 {name=l83_G lab=D3B}
C {devices/lab_pin.sym} 3620 390 0 0 {name=l83_S lab=U3}
C {devices/lab_pin.sym} 3620 360 0 0 {name=l83_B lab=VSSA}
T {MSN3: bit 3 steering switch to OUTN (D3=0)} 3640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 480 0 0 {name=MIP4 spiceprefix=X model=pfet_01v8 W=0.42 L=0.35}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l84_D lab=D4B}
C {devices/lab_pin.sym} 3580 480 0 1 {name=l84_G lab=D4}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l84_S lab=VDDA}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l84_B lab=VDDA}
T {MIP4: bit 4 inverter; L 0.35 um as this PMOS is held off in run mode while its bit is 1 (at L 0.15 about 24 nA each at ff_hot, 85 C: review R24)} 3640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MIN4 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l85_D lab=D4B}
C {devices/lab_pin.sym} 3580 600 0 1 {name=l85_G lab=D4}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l85_S lab=VSSA}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l85_B lab=VSSA}
T {MIN4: bit 4 inverter, minimum size} 3640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 720 0 0 {name=MSP4 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3620 690 0 0 {name=l86_D lab=OUTP}
C {devices/lab_pin.sym} 3580 720 0 1 {name=l86_G lab=D4}
C {devices/lab_pin.sym} 3620 750 0 0 {name=l86_S lab=U4}
C {devices/lab_pin.sym} 3620 720 0 0 {name=l86_B lab=VSSA}
T {MSP4: bit 4 steering switch to OUTP (D4=1): a higher code sinks more from OUTP} 3640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 840 0 0 {name=MSN4 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3620 810 0 0 {name=l87_D lab=OUTN}
C {devices/lab_pin.sym} 3580 840 0 1 {name=l87_G lab=D4B}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l87_S lab=U4}
C {devices/lab_pin.sym} 3620 840 0 0 {name=l87_B lab=VSSA}
T {MSN4: bit 4 steering switch to OUTN (D4=0)} 3640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 0 0 0 {name=MIP5 spiceprefix=X model=pfet_01v8 W=0.42 L=0.35}
C {devices/lab_pin.sym} 3980 30 0 0 {name=l88_D lab=D5B}
C {devices/lab_pin.sym} 3940 0 0 1 {name=l88_G lab=D5}
C {devices/lab_pin.sym} 3980 -30 0 0 {name=l88_S lab=VDDA}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l88_B lab=VDDA}
T {MIP5: bit 5 inverter; L 0.35 um as this PMOS is held off in run mode while its bit is 1 (at L 0.15 about 24 nA each at ff_hot, 85 C: review R24)} 4000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 120 0 0 {name=MIN5 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3980 90 0 0 {name=l89_D lab=D5B}
C {devices/lab_pin.sym} 3940 120 0 1 {name=l89_G lab=D5}
C {devices/lab_pin.sym} 3980 150 0 0 {name=l89_S lab=VSSA}
C {devices/lab_pin.sym} 3980 120 0 0 {name=l89_B lab=VSSA}
T {MIN5: bit 5 inverter, minimum size} 4000 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 240 0 0 {name=MSP5 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3980 210 0 0 {name=l90_D lab=OUTP}
C {devices/lab_pin.sym} 3940 240 0 1 {name=l90_G lab=D5}
C {devices/lab_pin.sym} 3980 270 0 0 {name=l90_S lab=U5}
C {devices/lab_pin.sym} 3980 240 0 0 {name=l90_B lab=VSSA}
T {MSP5: bit 5 steering switch to OUTP (D5=1): a higher code sinks more from OUTP} 4000 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 360 0 0 {name=MSN5 spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 3980 330 0 0 {name=l91_D lab=OUTN}
C {devices/lab_pin.sym} 3940 360 0 1 {name=l91_G lab=D5B}
C {devices/lab_pin.sym} 3980 390 0 0 {name=l91_S lab=U5}
C {devices/lab_pin.sym} 3980 360 0 0 {name=l91_B lab=VSSA}
T {MSN5: bit 5 steering switch to OUTN (D5=0)} 4000 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 0 0 0 {name=MUH spiceprefix=X model=nfet_01v8 W=2 L=16}
C {devices/lab_pin.sym} 4340 -30 0 0 {name=l92_D lab=UH}
C {devices/lab_pin.sym} 4300 0 0 1 {name=l92_G lab=ND2}
C {devices/lab_pin.sym} 4340 30 0 0 {name=l92_S lab=VSSA}
C {devices/lab_pin.sym} 4340 0 0 0 {name=l92_B lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4320 120 0 0 {name=MSH spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 4340 90 0 0 {name=l93_D lab=OUTN}
C {devices/lab_pin.sym} 4300 120 0 1 {name=l93_G lab=CMP}
C {devices/lab_pin.sym} 4340 150 0 0 {name=l93_S lab=UH}
C {devices/lab_pin.sym} 4340 120 0 0 {name=l93_B lab=VSSA}
C {sky130_fd_pr/diode.sym} 4320 360 0 0 {name=DCMP model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 330 0 0 {name=l95_C lab=CMP}
C {devices/lab_pin.sym} 4320 390 0 0 {name=l95_A lab=VSSA}
T {MUH, MSH, DCMP: the centring unit, the array's 64th place (a unit as the others): in CMP it sinks one unit from OUTN, half a code step, so the search decides at -LSB/2 of the run-mode balance and ends within +-LSB/2; in run mode MSH is open and UH falls to VSSA (MSH's leak then moves the offset by 0.13 uV at ff_hot); DCMP is the kit diode on the gate-only port CMP (antenna rule)} 4360 -20 0 0 0.2 0.2 {}
T {trim_dac: 6-bit binary current DAC of sievetrimref (first cut).
63 equal NMOS units (bit k = 2^k units, each a separate device) sink from OUTP when the bit is 1, from OUTN
when it is 0 (code 32 is 32 units against 31). A higher code sinks more from OUTP: with OUTP on the OTA's TRIMP
it drives OUT higher. The units mirror ND2, fed by one PG-family unit (0.31 uA): the step tracks the core
current, so the LSB at the OTA input is PTAT (0.155 mV at -40 C, 0.166 at 27 C, 0.183 at 85 C, tt).
Supply current 0.31 uA from VDDA; the 63 unit currents (about 0.1 uA) come out of the OTA's load nodes.
In CMP a 64th unit sinks from OUTN as well (half a code step: the search keeps a bit while the offset is above -LSB/2);
in run mode it is off, so the run-mode code is unchanged.} -200 -320 0 0 0.3 0.3 {}
