v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=VA}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=VB}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=VREF_CORE}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1_1 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_D lab=D1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_G lab=PG}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_S lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_B lab=VDDA}
T {M1_1: M1 unit 1 of 8, PG-family unit W4/L16 (0.31 uA): 8 units per branch give 0.39% M1:M2 and 0.38% M3:M1 sigma, 2.9 mV Vref sigma with an ideal clamp (30 seeds); W4/L8 gave 0.70% and 4.8 mV; Vdsat 0.13 V at ss_cold} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M1_2 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1_D lab=D1}
C {devices/lab_pin.sym} -20 120 0 1 {name=l1_G lab=PG}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1_S lab=VDDA}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1_B lab=VDDA}
T {M1_2: M1 unit 2 of 8, PG-family unit W4/L16 (0.31 uA): 8 units per branch give 0.39% M1:M2 and 0.38% M3:M1 sigma, 2.9 mV Vref sigma with an ideal clamp (30 seeds); W4/L8 gave 0.70% and 4.8 mV; Vdsat 0.13 V at ss_cold} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M1_3 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l2_D lab=D1}
C {devices/lab_pin.sym} -20 240 0 1 {name=l2_G lab=PG}
C {devices/lab_pin.sym} 20 210 0 0 {name=l2_S lab=VDDA}
C {devices/lab_pin.sym} 20 240 0 0 {name=l2_B lab=VDDA}
T {M1_3: M1 unit 3 of 8, PG-family unit W4/L16 (0.31 uA): 8 units per branch give 0.39% M1:M2 and 0.38% M3:M1 sigma, 2.9 mV Vref sigma with an ideal clamp (30 seeds); W4/L8 gave 0.70% and 4.8 mV; Vdsat 0.13 V at ss_cold} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M1_4 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 390 0 0 {name=l3_D lab=D1}
C {devices/lab_pin.sym} -20 360 0 1 {name=l3_G lab=PG}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3_S lab=VDDA}
C {devices/lab_pin.sym} 20 360 0 0 {name=l3_B lab=VDDA}
T {M1_4: M1 unit 4 of 8, PG-family unit W4/L16 (0.31 uA): 8 units per branch give 0.39% M1:M2 and 0.38% M3:M1 sigma, 2.9 mV Vref sigma with an ideal clamp (30 seeds); W4/L8 gave 0.70% and 4.8 mV; Vdsat 0.13 V at ss_cold} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M1_5 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 510 0 0 {name=l4_D lab=D1}
C {devices/lab_pin.sym} -20 480 0 1 {name=l4_G lab=PG}
C {devices/lab_pin.sym} 20 450 0 0 {name=l4_S lab=VDDA}
C {devices/lab_pin.sym} 20 480 0 0 {name=l4_B lab=VDDA}
T {M1_5: M1 unit 5 of 8, PG-family unit W4/L16 (0.31 uA): 8 units per branch give 0.39% M1:M2 and 0.38% M3:M1 sigma, 2.9 mV Vref sigma with an ideal clamp (30 seeds); W4/L8 gave 0.70% and 4.8 mV; Vdsat 0.13 V at ss_cold} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M1_6 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l5_D lab=D1}
C {devices/lab_pin.sym} -20 600 0 1 {name=l5_G lab=PG}
C {devices/lab_pin.sym} 20 570 0 0 {name=l5_S lab=VDDA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l5_B lab=VDDA}
T {M1_6: M1 unit 6 of 8, PG-family unit W4/L16 (0.31 uA): 8 units per branch give 0.39% M1:M2 and 0.38% M3:M1 sigma, 2.9 mV Vref sigma with an ideal clamp (30 seeds); W4/L8 gave 0.70% and 4.8 mV; Vdsat 0.13 V at ss_cold} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M1_7 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l6_D lab=D1}
C {devices/lab_pin.sym} -20 720 0 1 {name=l6_G lab=PG}
C {devices/lab_pin.sym} 20 690 0 0 {name=l6_S lab=VDDA}
C {devices/lab_pin.sym} 20 720 0 0 {name=l6_B lab=VDDA}
T {M1_7: M1 unit 7 of 8, PG-family unit W4/L16 (0.31 uA): 8 units per branch give 0.39% M1:M2 and 0.38% M3:M1 sigma, 2.9 mV Vref sigma with an ideal clamp (30 seeds); W4/L8 gave 0.70% and 4.8 mV; Vdsat 0.13 V at ss_cold} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M1_8 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l7_D lab=D1}
C {devices/lab_pin.sym} -20 840 0 1 {name=l7_G lab=PG}
C {devices/lab_pin.sym} 20 810 0 0 {name=l7_S lab=VDDA}
C {devices/lab_pin.sym} 20 840 0 0 {name=l7_B lab=VDDA}
T {M1_8: M1 unit 8 of 8, PG-family unit W4/L16 (0.31 uA): 8 units per branch give 0.39% M1:M2 and 0.38% M3:M1 sigma, 2.9 mV Vref sigma with an ideal clamp (30 seeds); W4/L8 gave 0.70% and 4.8 mV; Vdsat 0.13 V at ss_cold} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2_1 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 380 30 0 0 {name=l8_D lab=D2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8_G lab=PG}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l8_S lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8_B lab=VDDA}
T {M2_1: M2 unit 1 of 8, same unit as M1; M2 weighs most in Vref (0.8 V per unit ratio error, M3 0.55 V, M1 0.25 V)} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 120 0 0 {name=M2_2 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l9_D lab=D2}
C {devices/lab_pin.sym} 340 120 0 1 {name=l9_G lab=PG}
C {devices/lab_pin.sym} 380 90 0 0 {name=l9_S lab=VDDA}
C {devices/lab_pin.sym} 380 120 0 0 {name=l9_B lab=VDDA}
T {M2_2: M2 unit 2 of 8, same unit as M1; M2 weighs most in Vref (0.8 V per unit ratio error, M3 0.55 V, M1 0.25 V)} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 240 0 0 {name=M2_3 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 380 270 0 0 {name=l10_D lab=D2}
C {devices/lab_pin.sym} 340 240 0 1 {name=l10_G lab=PG}
C {devices/lab_pin.sym} 380 210 0 0 {name=l10_S lab=VDDA}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10_B lab=VDDA}
T {M2_3: M2 unit 3 of 8, same unit as M1; M2 weighs most in Vref (0.8 V per unit ratio error, M3 0.55 V, M1 0.25 V)} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 360 0 0 {name=M2_4 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 380 390 0 0 {name=l11_D lab=D2}
C {devices/lab_pin.sym} 340 360 0 1 {name=l11_G lab=PG}
C {devices/lab_pin.sym} 380 330 0 0 {name=l11_S lab=VDDA}
C {devices/lab_pin.sym} 380 360 0 0 {name=l11_B lab=VDDA}
T {M2_4: M2 unit 4 of 8, same unit as M1; M2 weighs most in Vref (0.8 V per unit ratio error, M3 0.55 V, M1 0.25 V)} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 480 0 0 {name=M2_5 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 380 510 0 0 {name=l12_D lab=D2}
C {devices/lab_pin.sym} 340 480 0 1 {name=l12_G lab=PG}
C {devices/lab_pin.sym} 380 450 0 0 {name=l12_S lab=VDDA}
C {devices/lab_pin.sym} 380 480 0 0 {name=l12_B lab=VDDA}
T {M2_5: M2 unit 5 of 8, same unit as M1; M2 weighs most in Vref (0.8 V per unit ratio error, M3 0.55 V, M1 0.25 V)} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=M2_6 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 380 630 0 0 {name=l13_D lab=D2}
C {devices/lab_pin.sym} 340 600 0 1 {name=l13_G lab=PG}
C {devices/lab_pin.sym} 380 570 0 0 {name=l13_S lab=VDDA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13_B lab=VDDA}
T {M2_6: M2 unit 6 of 8, same unit as M1; M2 weighs most in Vref (0.8 V per unit ratio error, M3 0.55 V, M1 0.25 V)} 400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=M2_7 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 380 750 0 0 {name=l14_D lab=D2}
C {devices/lab_pin.sym} 340 720 0 1 {name=l14_G lab=PG}
C {devices/lab_pin.sym} 380 690 0 0 {name=l14_S lab=VDDA}
C {devices/lab_pin.sym} 380 720 0 0 {name=l14_B lab=VDDA}
T {M2_7: M2 unit 7 of 8, same unit as M1; M2 weighs most in Vref (0.8 V per unit ratio error, M3 0.55 V, M1 0.25 V)} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 840 0 0 {name=M2_8 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 380 870 0 0 {name=l15_D lab=D2}
C {devices/lab_pin.sym} 340 840 0 1 {name=l15_G lab=PG}
C {devices/lab_pin.sym} 380 810 0 0 {name=l15_S lab=VDDA}
C {devices/lab_pin.sym} 380 840 0 0 {name=l15_B lab=VDDA}
T {M2_8: M2 unit 8 of 8, same unit as M1; M2 weighs most in Vref (0.8 V per unit ratio error, M3 0.55 V, M1 0.25 V)} 400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3_1 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 30 0 0 {name=l16_D lab=VREF_CORE}
C {devices/lab_pin.sym} 700 0 0 1 {name=l16_G lab=PG}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l16_S lab=VDDA}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16_B lab=VDDA}
T {M3_1: M3 unit 1 of 8, same unit; VDS = VDDA - VREF_CORE = 0.395 V at ss_cold, 13 mV above Vdsat + 250 mV} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=M3_2 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 150 0 0 {name=l17_D lab=VREF_CORE}
C {devices/lab_pin.sym} 700 120 0 1 {name=l17_G lab=PG}
C {devices/lab_pin.sym} 740 90 0 0 {name=l17_S lab=VDDA}
C {devices/lab_pin.sym} 740 120 0 0 {name=l17_B lab=VDDA}
T {M3_2: M3 unit 2 of 8, same unit; VDS = VDDA - VREF_CORE = 0.395 V at ss_cold, 13 mV above Vdsat + 250 mV} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=M3_3 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l18_D lab=VREF_CORE}
C {devices/lab_pin.sym} 700 240 0 1 {name=l18_G lab=PG}
C {devices/lab_pin.sym} 740 210 0 0 {name=l18_S lab=VDDA}
C {devices/lab_pin.sym} 740 240 0 0 {name=l18_B lab=VDDA}
T {M3_3: M3 unit 3 of 8, same unit; VDS = VDDA - VREF_CORE = 0.395 V at ss_cold, 13 mV above Vdsat + 250 mV} 760 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=M3_4 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 390 0 0 {name=l19_D lab=VREF_CORE}
C {devices/lab_pin.sym} 700 360 0 1 {name=l19_G lab=PG}
C {devices/lab_pin.sym} 740 330 0 0 {name=l19_S lab=VDDA}
C {devices/lab_pin.sym} 740 360 0 0 {name=l19_B lab=VDDA}
T {M3_4: M3 unit 4 of 8, same unit; VDS = VDDA - VREF_CORE = 0.395 V at ss_cold, 13 mV above Vdsat + 250 mV} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=M3_5 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 510 0 0 {name=l20_D lab=VREF_CORE}
C {devices/lab_pin.sym} 700 480 0 1 {name=l20_G lab=PG}
C {devices/lab_pin.sym} 740 450 0 0 {name=l20_S lab=VDDA}
C {devices/lab_pin.sym} 740 480 0 0 {name=l20_B lab=VDDA}
T {M3_5: M3 unit 5 of 8, same unit; VDS = VDDA - VREF_CORE = 0.395 V at ss_cold, 13 mV above Vdsat + 250 mV} 760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M3_6 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 630 0 0 {name=l21_D lab=VREF_CORE}
C {devices/lab_pin.sym} 700 600 0 1 {name=l21_G lab=PG}
C {devices/lab_pin.sym} 740 570 0 0 {name=l21_S lab=VDDA}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_B lab=VDDA}
T {M3_6: M3 unit 6 of 8, same unit; VDS = VDDA - VREF_CORE = 0.395 V at ss_cold, 13 mV above Vdsat + 250 mV} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=M3_7 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 750 0 0 {name=l22_D lab=VREF_CORE}
C {devices/lab_pin.sym} 700 720 0 1 {name=l22_G lab=PG}
C {devices/lab_pin.sym} 740 690 0 0 {name=l22_S lab=VDDA}
C {devices/lab_pin.sym} 740 720 0 0 {name=l22_B lab=VDDA}
T {M3_7: M3 unit 7 of 8, same unit; VDS = VDDA - VREF_CORE = 0.395 V at ss_cold, 13 mV above Vdsat + 250 mV} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 840 0 0 {name=M3_8 spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 870 0 0 {name=l23_D lab=VREF_CORE}
C {devices/lab_pin.sym} 700 840 0 1 {name=l23_G lab=PG}
C {devices/lab_pin.sym} 740 810 0 0 {name=l23_S lab=VDDA}
C {devices/lab_pin.sym} 740 840 0 0 {name=l23_B lab=VDDA}
T {M3_8: M3 unit 8 of 8, same unit; VDS = VDDA - VREF_CORE = 0.395 V at ss_cold, 13 mV above Vdsat + 250 mV} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=RS1_1 spiceprefix=X model=res_high_po W=0.69 L=109.5 mult=1}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l24_M lab=rs1_1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l24_P lab=D1}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l24_B lab=VSSA}
T {RS1_1: drain level shift RS1 = R2 (4 x 52 kOhm): puts M1's drain at VREF_CORE, since VREF_CORE - VA = I.R2, so M1 and M3 see equal VDS at any VDDA (I3/I1 within 0.05%/V); W0.69 tracks R2 over corners, W0.35 left 0.13%/V at ff_hot} 1120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 120 0 0 {name=RS1_2 spiceprefix=X model=res_high_po W=0.69 L=109.5 mult=1}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l25_M lab=rs1_2}
C {devices/lab_pin.sym} 1080 90 0 0 {name=l25_P lab=rs1_1}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l25_B lab=VSSA}
T {RS1_2: drain level shift RS1 = R2 (4 x 52 kOhm): puts M1's drain at VREF_CORE, since VREF_CORE - VA = I.R2, so M1 and M3 see equal VDS at any VDDA (I3/I1 within 0.05%/V); W0.69 tracks R2 over corners, W0.35 left 0.13%/V at ff_hot} 1120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 240 0 0 {name=RS1_3 spiceprefix=X model=res_high_po W=0.69 L=109.5 mult=1}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l26_M lab=rs1_3}
C {devices/lab_pin.sym} 1080 210 0 0 {name=l26_P lab=rs1_2}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l26_B lab=VSSA}
T {RS1_3: drain level shift RS1 = R2 (4 x 52 kOhm): puts M1's drain at VREF_CORE, since VREF_CORE - VA = I.R2, so M1 and M3 see equal VDS at any VDDA (I3/I1 within 0.05%/V); W0.69 tracks R2 over corners, W0.35 left 0.13%/V at ff_hot} 1120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 360 0 0 {name=RS1_4 spiceprefix=X model=res_high_po W=0.69 L=109.5 mult=1}
C {devices/lab_pin.sym} 1080 390 0 0 {name=l27_M lab=VA}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l27_P lab=rs1_3}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l27_B lab=VSSA}
T {RS1_4: drain level shift RS1 = R2 (4 x 52 kOhm): puts M1's drain at VREF_CORE, since VREF_CORE - VA = I.R2, so M1 and M3 see equal VDS at any VDDA (I3/I1 within 0.05%/V); W0.69 tracks R2 over corners, W0.35 left 0.13%/V at ff_hot} 1120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 480 0 0 {name=RS2_1 spiceprefix=X model=res_high_po W=0.69 L=109.5 mult=1}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l28_M lab=rs2_1}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l28_P lab=D2}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l28_B lab=VSSA}
T {RS2_1: same shift for M2 (VB = VA), so M1, M2, M3 have equal drains} 1120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 600 0 0 {name=RS2_2 spiceprefix=X model=res_high_po W=0.69 L=109.5 mult=1}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l29_M lab=rs2_2}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l29_P lab=rs2_1}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l29_B lab=VSSA}
T {RS2_2: same shift for M2 (VB = VA), so M1, M2, M3 have equal drains} 1120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 720 0 0 {name=RS2_3 spiceprefix=X model=res_high_po W=0.69 L=109.5 mult=1}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l30_M lab=rs2_3}
C {devices/lab_pin.sym} 1080 690 0 0 {name=l30_P lab=rs2_2}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l30_B lab=VSSA}
T {RS2_3: same shift for M2 (VB = VA), so M1, M2, M3 have equal drains} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 840 0 0 {name=RS2_4 spiceprefix=X model=res_high_po W=0.69 L=109.5 mult=1}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l31_M lab=VB}
C {devices/lab_pin.sym} 1080 810 0 0 {name=l31_P lab=rs2_3}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l31_B lab=VSSA}
T {RS2_4: same shift for M2 (VB = VA), so M1, M2, M3 have equal drains} 1120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R1_1 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l32_M lab=r1_1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l32_P lab=VB}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32_B lab=VSSA}
T {R1_1: R1 = 5 units of 4.36 kOhm with heads at the kit's precision width W 2.85 um (L 37 um keeps the W1.7/L21.6 value): I = VT ln8/R1 = 2.5 uA at 27 C; 527 um2 of body against 184 at W 1.7 (R2/R1 sigma 0.096% over 30 seeds on the drawn core: row r2_r1_sigma, CI run of 5883f4b)} 1480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 120 0 0 {name=R1_2 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1440 150 0 0 {name=l33_M lab=r1_2}
C {devices/lab_pin.sym} 1440 90 0 0 {name=l33_P lab=r1_1}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l33_B lab=VSSA}
T {R1_2: R1 = 5 units of 4.36 kOhm with heads at the kit's precision width W 2.85 um (L 37 um keeps the W1.7/L21.6 value): I = VT ln8/R1 = 2.5 uA at 27 C; 527 um2 of body against 184 at W 1.7 (R2/R1 sigma 0.096% over 30 seeds on the drawn core: row r2_r1_sigma, CI run of 5883f4b)} 1480 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 240 0 0 {name=R1_3 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l34_M lab=r1_3}
C {devices/lab_pin.sym} 1440 210 0 0 {name=l34_P lab=r1_2}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l34_B lab=VSSA}
T {R1_3: R1 = 5 units of 4.36 kOhm with heads at the kit's precision width W 2.85 um (L 37 um keeps the W1.7/L21.6 value): I = VT ln8/R1 = 2.5 uA at 27 C; 527 um2 of body against 184 at W 1.7 (R2/R1 sigma 0.096% over 30 seeds on the drawn core: row r2_r1_sigma, CI run of 5883f4b)} 1480 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 360 0 0 {name=R1_4 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1440 390 0 0 {name=l35_M lab=r1_4}
C {devices/lab_pin.sym} 1440 330 0 0 {name=l35_P lab=r1_3}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l35_B lab=VSSA}
T {R1_4: R1 = 5 units of 4.36 kOhm with heads at the kit's precision width W 2.85 um (L 37 um keeps the W1.7/L21.6 value): I = VT ln8/R1 = 2.5 uA at 27 C; 527 um2 of body against 184 at W 1.7 (R2/R1 sigma 0.096% over 30 seeds on the drawn core: row r2_r1_sigma, CI run of 5883f4b)} 1480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 480 0 0 {name=R1_5 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1440 510 0 0 {name=l36_M lab=E2}
C {devices/lab_pin.sym} 1440 450 0 0 {name=l36_P lab=r1_4}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l36_B lab=VSSA}
T {R1_5: R1 = 5 units of 4.36 kOhm with heads at the kit's precision width W 2.85 um (L 37 um keeps the W1.7/L21.6 value): I = VT ln8/R1 = 2.5 uA at 27 C; 527 um2 of body against 184 at W 1.7 (R2/R1 sigma 0.096% over 30 seeds on the drawn core: row r2_r1_sigma, CI run of 5883f4b)} 1480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 600 0 0 {name=R2_1 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l37_M lab=r2_1}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l37_P lab=VREF_CORE}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l37_B lab=VSSA}
T {R2_1: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1480 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 720 0 0 {name=R2_2 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1440 750 0 0 {name=l38_M lab=r2_2}
C {devices/lab_pin.sym} 1440 690 0 0 {name=l38_P lab=r2_1}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l38_B lab=VSSA}
T {R2_2: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 840 0 0 {name=R2_3 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1440 870 0 0 {name=l39_M lab=r2_3}
C {devices/lab_pin.sym} 1440 810 0 0 {name=l39_P lab=r2_2}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l39_B lab=VSSA}
T {R2_3: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1480 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2_4 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l40_M lab=r2_4}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l40_P lab=r2_3}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l40_B lab=VSSA}
T {R2_4: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 120 0 0 {name=R2_5 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1800 150 0 0 {name=l41_M lab=r2_5}
C {devices/lab_pin.sym} 1800 90 0 0 {name=l41_P lab=r2_4}
C {devices/lab_pin.sym} 1780 120 0 1 {name=l41_B lab=VSSA}
T {R2_5: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1840 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 240 0 0 {name=R2_6 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l42_M lab=r2_6}
C {devices/lab_pin.sym} 1800 210 0 0 {name=l42_P lab=r2_5}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l42_B lab=VSSA}
T {R2_6: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 360 0 0 {name=R2_7 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1800 390 0 0 {name=l43_M lab=r2_7}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l43_P lab=r2_6}
C {devices/lab_pin.sym} 1780 360 0 1 {name=l43_B lab=VSSA}
T {R2_7: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 480 0 0 {name=R2_8 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l44_M lab=r2_8}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l44_P lab=r2_7}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l44_B lab=VSSA}
T {R2_8: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R2_9 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l45_M lab=r2_9}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l45_P lab=r2_8}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l45_B lab=VSSA}
T {R2_9: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 720 0 0 {name=R2_10 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l46_M lab=r2_10}
C {devices/lab_pin.sym} 1800 690 0 0 {name=l46_P lab=r2_9}
C {devices/lab_pin.sym} 1780 720 0 1 {name=l46_B lab=VSSA}
T {R2_10: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 840 0 0 {name=R2_11 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l47_M lab=r2_11}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l47_P lab=r2_10}
C {devices/lab_pin.sym} 1780 840 0 1 {name=l47_B lab=VSSA}
T {R2_11: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 1840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=R2_12 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l48_M lab=r2_12}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l48_P lab=r2_11}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l48_B lab=VSSA}
T {R2_12: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 120 0 0 {name=R2_13 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2160 150 0 0 {name=l49_M lab=r2_13}
C {devices/lab_pin.sym} 2160 90 0 0 {name=l49_P lab=r2_12}
C {devices/lab_pin.sym} 2140 120 0 1 {name=l49_B lab=VSSA}
T {R2_13: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 240 0 0 {name=R2_14 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l50_M lab=r2_14}
C {devices/lab_pin.sym} 2160 210 0 0 {name=l50_P lab=r2_13}
C {devices/lab_pin.sym} 2140 240 0 1 {name=l50_B lab=VSSA}
T {R2_14: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2200 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 360 0 0 {name=R2_15 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2160 390 0 0 {name=l51_M lab=r2_15}
C {devices/lab_pin.sym} 2160 330 0 0 {name=l51_P lab=r2_14}
C {devices/lab_pin.sym} 2140 360 0 1 {name=l51_B lab=VSSA}
T {R2_15: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 480 0 0 {name=R2_16 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2160 510 0 0 {name=l52_M lab=r2_16}
C {devices/lab_pin.sym} 2160 450 0 0 {name=l52_P lab=r2_15}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l52_B lab=VSSA}
T {R2_16: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 600 0 0 {name=R2_17 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l53_M lab=r2_17}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l53_P lab=r2_16}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l53_B lab=VSSA}
T {R2_17: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2200 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 720 0 0 {name=R2_18 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2160 750 0 0 {name=l54_M lab=r2_18}
C {devices/lab_pin.sym} 2160 690 0 0 {name=l54_P lab=r2_17}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l54_B lab=VSSA}
T {R2_18: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 840 0 0 {name=R2_19 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2160 870 0 0 {name=l55_M lab=r2_19}
C {devices/lab_pin.sym} 2160 810 0 0 {name=l55_P lab=r2_18}
C {devices/lab_pin.sym} 2140 840 0 1 {name=l55_B lab=VSSA}
T {R2_19: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2200 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 0 0 0 {name=R2_20 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l56_M lab=r2_20}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l56_P lab=r2_19}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l56_B lab=VSSA}
T {R2_20: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 120 0 0 {name=R2_21 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2520 150 0 0 {name=l57_M lab=r2_21}
C {devices/lab_pin.sym} 2520 90 0 0 {name=l57_P lab=r2_20}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l57_B lab=VSSA}
T {R2_21: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 240 0 0 {name=R2_22 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l58_M lab=r2_22}
C {devices/lab_pin.sym} 2520 210 0 0 {name=l58_P lab=r2_21}
C {devices/lab_pin.sym} 2500 240 0 1 {name=l58_B lab=VSSA}
T {R2_22: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 360 0 0 {name=R2_23 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2520 390 0 0 {name=l59_M lab=r2_23}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l59_P lab=r2_22}
C {devices/lab_pin.sym} 2500 360 0 1 {name=l59_B lab=VSSA}
T {R2_23: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 480 0 0 {name=R2_24 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2520 510 0 0 {name=l60_M lab=r2_24}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l60_P lab=r2_23}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l60_B lab=VSSA}
T {R2_24: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 600 0 0 {name=R2_25 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l61_M lab=r2_25}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l61_P lab=r2_24}
C {devices/lab_pin.sym} 2500 600 0 1 {name=l61_B lab=VSSA}
T {R2_25: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 720 0 0 {name=R2_26 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2520 750 0 0 {name=l62_M lab=r2_26}
C {devices/lab_pin.sym} 2520 690 0 0 {name=l62_P lab=r2_25}
C {devices/lab_pin.sym} 2500 720 0 1 {name=l62_B lab=VSSA}
T {R2_26: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2560 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 840 0 0 {name=R2_27 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2520 870 0 0 {name=l63_M lab=r2_27}
C {devices/lab_pin.sym} 2520 810 0 0 {name=l63_P lab=r2_26}
C {devices/lab_pin.sym} 2500 840 0 1 {name=l63_B lab=VSSA}
T {R2_27: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 0 0 0 {name=R2_28 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l64_M lab=r2_28}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l64_P lab=r2_27}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l64_B lab=VSSA}
T {R2_28: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2920 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 120 0 0 {name=R2_29 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l65_M lab=r2_29}
C {devices/lab_pin.sym} 2880 90 0 0 {name=l65_P lab=r2_28}
C {devices/lab_pin.sym} 2860 120 0 1 {name=l65_B lab=VSSA}
T {R2_29: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2920 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 240 0 0 {name=R2_30 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2880 270 0 0 {name=l66_M lab=r2_30}
C {devices/lab_pin.sym} 2880 210 0 0 {name=l66_P lab=r2_29}
C {devices/lab_pin.sym} 2860 240 0 1 {name=l66_B lab=VSSA}
T {R2_30: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2920 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 360 0 0 {name=R2_31 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2880 390 0 0 {name=l67_M lab=r2_31}
C {devices/lab_pin.sym} 2880 330 0 0 {name=l67_P lab=r2_30}
C {devices/lab_pin.sym} 2860 360 0 1 {name=l67_B lab=VSSA}
T {R2_31: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 480 0 0 {name=R2_32 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2880 510 0 0 {name=l68_M lab=r2_32}
C {devices/lab_pin.sym} 2880 450 0 0 {name=l68_P lab=r2_31}
C {devices/lab_pin.sym} 2860 480 0 1 {name=l68_B lab=VSSA}
T {R2_32: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2920 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 600 0 0 {name=R2_33 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l69_M lab=r2_33}
C {devices/lab_pin.sym} 2880 570 0 0 {name=l69_P lab=r2_32}
C {devices/lab_pin.sym} 2860 600 0 1 {name=l69_B lab=VSSA}
T {R2_33: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 720 0 0 {name=R2_34 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2880 750 0 0 {name=l70_M lab=r2_34}
C {devices/lab_pin.sym} 2880 690 0 0 {name=l70_P lab=r2_33}
C {devices/lab_pin.sym} 2860 720 0 1 {name=l70_B lab=VSSA}
T {R2_34: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2920 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2880 840 0 0 {name=R2_35 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 2880 870 0 0 {name=l71_M lab=r2_35}
C {devices/lab_pin.sym} 2880 810 0 0 {name=l71_P lab=r2_34}
C {devices/lab_pin.sym} 2860 840 0 1 {name=l71_B lab=VSSA}
T {R2_35: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 2920 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 0 0 0 {name=R2_36 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l72_M lab=r2_36}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l72_P lab=r2_35}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l72_B lab=VSSA}
T {R2_36: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 120 0 0 {name=R2_37 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3240 150 0 0 {name=l73_M lab=r2_37}
C {devices/lab_pin.sym} 3240 90 0 0 {name=l73_P lab=r2_36}
C {devices/lab_pin.sym} 3220 120 0 1 {name=l73_B lab=VSSA}
T {R2_37: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3280 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 240 0 0 {name=R2_38 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3240 270 0 0 {name=l74_M lab=r2_38}
C {devices/lab_pin.sym} 3240 210 0 0 {name=l74_P lab=r2_37}
C {devices/lab_pin.sym} 3220 240 0 1 {name=l74_B lab=VSSA}
T {R2_38: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3280 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 360 0 0 {name=R2_39 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3240 390 0 0 {name=l75_M lab=r2_39}
C {devices/lab_pin.sym} 3240 330 0 0 {name=l75_P lab=r2_38}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l75_B lab=VSSA}
T {R2_39: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 480 0 0 {name=R2_40 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3240 510 0 0 {name=l76_M lab=r2_40}
C {devices/lab_pin.sym} 3240 450 0 0 {name=l76_P lab=r2_39}
C {devices/lab_pin.sym} 3220 480 0 1 {name=l76_B lab=VSSA}
T {R2_40: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3280 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 600 0 0 {name=R2_41 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3240 630 0 0 {name=l77_M lab=r2_41}
C {devices/lab_pin.sym} 3240 570 0 0 {name=l77_P lab=r2_40}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l77_B lab=VSSA}
T {R2_41: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3280 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 720 0 0 {name=R2_42 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3240 750 0 0 {name=l78_M lab=r2_42}
C {devices/lab_pin.sym} 3240 690 0 0 {name=l78_P lab=r2_41}
C {devices/lab_pin.sym} 3220 720 0 1 {name=l78_B lab=VSSA}
T {R2_42: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3280 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 840 0 0 {name=R2_43 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3240 870 0 0 {name=l79_M lab=r2_43}
C {devices/lab_pin.sym} 3240 810 0 0 {name=l79_P lab=r2_42}
C {devices/lab_pin.sym} 3220 840 0 1 {name=l79_B lab=VSSA}
T {R2_43: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3280 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R2_44 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l80_M lab=r2_44}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l80_P lab=r2_43}
C {devices/lab_pin.sym} 3580 0 0 1 {name=l80_B lab=VSSA}
T {R2_44: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 120 0 0 {name=R2_45 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3600 150 0 0 {name=l81_M lab=r2_45}
C {devices/lab_pin.sym} 3600 90 0 0 {name=l81_P lab=r2_44}
C {devices/lab_pin.sym} 3580 120 0 1 {name=l81_B lab=VSSA}
T {R2_45: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 240 0 0 {name=R2_46 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l82_M lab=r2_46}
C {devices/lab_pin.sym} 3600 210 0 0 {name=l82_P lab=r2_45}
C {devices/lab_pin.sym} 3580 240 0 1 {name=l82_B lab=VSSA}
T {R2_46: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 360 0 0 {name=R2_47 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3600 390 0 0 {name=l83_M lab=r2_47}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l83_P lab=r2_46}
C {devices/lab_pin.sym} 3580 360 0 1 {name=l83_B lab=VSSA}
T {R2_47: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 480 0 0 {name=R2_48 spiceprefix=X model=res_high_po W=2.85 L=37 mult=1}
C {devices/lab_pin.sym} 3600 510 0 0 {name=l84_M lab=E3}
C {devices/lab_pin.sym} 3600 450 0 0 {name=l84_P lab=r2_47}
C {devices/lab_pin.sym} 3580 480 0 1 {name=l84_B lab=VSSA}
T {R2_48: R2 = 48 units: K = 48/5 = 9.6 puts the Vref peak at 25-30 C (17-18 ppm/C box at tt, ss_cold, ff_hot); Vref 1.2265 V at tt} 3640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3600 600 0 0 {name=Q1 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l85_C lab=VSSA}
C {devices/lab_pin.sym} 3580 600 0 1 {name=l85_B lab=VSSA}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l85_E lab=VA}
T {Q1: 1 unit W3p40, 1/8 the IS mismatch of W0p68} 3640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3600 720 0 0 {name=Q2_1 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3620 750 0 0 {name=l86_C lab=VSSA}
C {devices/lab_pin.sym} 3580 720 0 1 {name=l86_B lab=VSSA}
C {devices/lab_pin.sym} 3620 690 0 0 {name=l86_E lab=E2}
T {Q2_1: Q2 unit 1 of 8 (1:8 with Q1), separate instance for its own mismatch draw} 3640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3600 840 0 0 {name=Q2_2 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l87_C lab=VSSA}
C {devices/lab_pin.sym} 3580 840 0 1 {name=l87_B lab=VSSA}
C {devices/lab_pin.sym} 3620 810 0 0 {name=l87_E lab=E2}
T {Q2_2: Q2 unit 2 of 8 (1:8 with Q1), separate instance for its own mismatch draw} 3640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3960 0 0 0 {name=Q2_3 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3980 30 0 0 {name=l88_C lab=VSSA}
C {devices/lab_pin.sym} 3940 0 0 1 {name=l88_B lab=VSSA}
C {devices/lab_pin.sym} 3980 -30 0 0 {name=l88_E lab=E2}
T {Q2_3: Q2 unit 3 of 8 (1:8 with Q1), separate instance for its own mismatch draw} 4000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3960 120 0 0 {name=Q2_4 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3980 150 0 0 {name=l89_C lab=VSSA}
C {devices/lab_pin.sym} 3940 120 0 1 {name=l89_B lab=VSSA}
C {devices/lab_pin.sym} 3980 90 0 0 {name=l89_E lab=E2}
T {Q2_4: Q2 unit 4 of 8 (1:8 with Q1), separate instance for its own mismatch draw} 4000 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3960 240 0 0 {name=Q2_5 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3980 270 0 0 {name=l90_C lab=VSSA}
C {devices/lab_pin.sym} 3940 240 0 1 {name=l90_B lab=VSSA}
C {devices/lab_pin.sym} 3980 210 0 0 {name=l90_E lab=E2}
T {Q2_5: Q2 unit 5 of 8 (1:8 with Q1), separate instance for its own mismatch draw} 4000 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3960 360 0 0 {name=Q2_6 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3980 390 0 0 {name=l91_C lab=VSSA}
C {devices/lab_pin.sym} 3940 360 0 1 {name=l91_B lab=VSSA}
C {devices/lab_pin.sym} 3980 330 0 0 {name=l91_E lab=E2}
T {Q2_6: Q2 unit 6 of 8 (1:8 with Q1), separate instance for its own mismatch draw} 4000 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3960 480 0 0 {name=Q2_7 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3980 510 0 0 {name=l92_C lab=VSSA}
C {devices/lab_pin.sym} 3940 480 0 1 {name=l92_B lab=VSSA}
C {devices/lab_pin.sym} 3980 450 0 0 {name=l92_E lab=E2}
T {Q2_7: Q2 unit 7 of 8 (1:8 with Q1), separate instance for its own mismatch draw} 4000 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3960 600 0 0 {name=Q2_8 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3980 630 0 0 {name=l93_C lab=VSSA}
C {devices/lab_pin.sym} 3940 600 0 1 {name=l93_B lab=VSSA}
C {devices/lab_pin.sym} 3980 570 0 0 {name=l93_E lab=E2}
T {Q2_8: Q2 unit 8 of 8 (1:8 with Q1), separate instance for its own mismatch draw} 4000 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3960 720 0 0 {name=Q3 spiceprefix=X model=pnp_05v5_W3p40L3p40 m=1}
C {devices/lab_pin.sym} 3980 750 0 0 {name=l94_C lab=VSSA}
C {devices/lab_pin.sym} 3940 720 0 1 {name=l94_B lab=VSSA}
C {devices/lab_pin.sym} 3980 690 0 0 {name=l94_E lab=E3}
T {Q3: 1 unit, at I3 = I1 so VEB3 = VA} 4000 700 0 0 0.2 0.2 {}
