v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS spiceprefix=X model=pfet_01v8 W=4 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_D lab=B}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_G lab=PG}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_S lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_B lab=VDDA}
T {MS: PG-family unit, senses I_core/8 (0.31 uA at tt) into B} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MA_C spiceprefix=X model=pfet_01v8 W=1.2 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1_D lab=A}
C {devices/lab_pin.sym} -20 120 0 1 {name=l1_G lab=PG}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1_S lab=VDDA}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1_B lab=VDDA}
T {MA_C: narrow PG copy, alpha about 0.45 of the unit at nominal (0.145 uA at tt), biases the diode MA; narrow to keep the cell below 0.5 uA} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MZ spiceprefix=X model=pfet_01v8 W=1 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l2_D lab=A}
C {devices/lab_pin.sym} -20 240 0 1 {name=l2_G lab=VSSA}
C {devices/lab_pin.sym} 20 210 0 0 {name=l2_S lab=PG}
C {devices/lab_pin.sym} 20 240 0 0 {name=l2_B lab=VDDA}
T {MZ: conducts only while PG > |Vtp| (1.0-1.3 V), i.e. in the zero-current state; feeds A so B is held low there; off when running (PG <= VDDA - 1.05 V)} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MA spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3_D lab=A}
C {devices/lab_pin.sym} -20 360 0 1 {name=l3_G lab=A}
C {devices/lab_pin.sym} 20 390 0 0 {name=l3_S lab=VSSA}
C {devices/lab_pin.sym} 20 360 0 0 {name=l3_B lab=VSSA}
T {MA: diode in weak inversion (IC below 0.1), so MB:MA sets a VT-log threshold; small gate so A (MA plus 8 MB gates, about 0.06 pF) settles before B on a 200 us ramp} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MB_1 spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l4_D lab=B}
C {devices/lab_pin.sym} -20 480 0 1 {name=l4_G lab=A}
C {devices/lab_pin.sym} 20 510 0 0 {name=l4_S lab=R}
C {devices/lab_pin.sym} 20 480 0 0 {name=l4_B lab=VSSA}
T {MB_1: MB unit 1 of 8: N = 8, N.alpha = 3.2; B high once I_MS.RL > n.VT.ln(N.alpha), i.e. at about half nominal core current at every corner (tracks VT/R1)} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB_2 spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l5_D lab=B}
C {devices/lab_pin.sym} -20 600 0 1 {name=l5_G lab=A}
C {devices/lab_pin.sym} 20 630 0 0 {name=l5_S lab=R}
C {devices/lab_pin.sym} 20 600 0 0 {name=l5_B lab=VSSA}
T {MB_2: MB unit 2 of 8: N = 8, N.alpha = 3.2; B high once I_MS.RL > n.VT.ln(N.alpha), i.e. at about half nominal core current at every corner (tracks VT/R1)} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MB_3 spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l6_D lab=B}
C {devices/lab_pin.sym} -20 720 0 1 {name=l6_G lab=A}
C {devices/lab_pin.sym} 20 750 0 0 {name=l6_S lab=R}
C {devices/lab_pin.sym} 20 720 0 0 {name=l6_B lab=VSSA}
T {MB_3: MB unit 3 of 8: N = 8, N.alpha = 3.2; B high once I_MS.RL > n.VT.ln(N.alpha), i.e. at about half nominal core current at every corner (tracks VT/R1)} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MB_4 spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l7_D lab=B}
C {devices/lab_pin.sym} -20 840 0 1 {name=l7_G lab=A}
C {devices/lab_pin.sym} 20 870 0 0 {name=l7_S lab=R}
C {devices/lab_pin.sym} 20 840 0 0 {name=l7_B lab=VSSA}
T {MB_4: MB unit 4 of 8: N = 8, N.alpha = 3.2; B high once I_MS.RL > n.VT.ln(N.alpha), i.e. at about half nominal core current at every corner (tracks VT/R1)} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MB_5 spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l8_D lab=B}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8_G lab=A}
C {devices/lab_pin.sym} 380 30 0 0 {name=l8_S lab=R}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8_B lab=VSSA}
T {MB_5: MB unit 5 of 8: N = 8, N.alpha = 3.2; B high once I_MS.RL > n.VT.ln(N.alpha), i.e. at about half nominal core current at every corner (tracks VT/R1)} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=MB_6 spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 380 90 0 0 {name=l9_D lab=B}
C {devices/lab_pin.sym} 340 120 0 1 {name=l9_G lab=A}
C {devices/lab_pin.sym} 380 150 0 0 {name=l9_S lab=R}
C {devices/lab_pin.sym} 380 120 0 0 {name=l9_B lab=VSSA}
T {MB_6: MB unit 6 of 8: N = 8, N.alpha = 3.2; B high once I_MS.RL > n.VT.ln(N.alpha), i.e. at about half nominal core current at every corner (tracks VT/R1)} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=MB_7 spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 380 210 0 0 {name=l10_D lab=B}
C {devices/lab_pin.sym} 340 240 0 1 {name=l10_G lab=A}
C {devices/lab_pin.sym} 380 270 0 0 {name=l10_S lab=R}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10_B lab=VSSA}
T {MB_7: MB unit 7 of 8: N = 8, N.alpha = 3.2; B high once I_MS.RL > n.VT.ln(N.alpha), i.e. at about half nominal core current at every corner (tracks VT/R1)} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=MB_8 spiceprefix=X model=nfet_01v8 W=2 L=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 380 330 0 0 {name=l11_D lab=B}
C {devices/lab_pin.sym} 340 360 0 1 {name=l11_G lab=A}
C {devices/lab_pin.sym} 380 390 0 0 {name=l11_S lab=R}
C {devices/lab_pin.sym} 380 360 0 0 {name=l11_B lab=VSSA}
T {MB_8: MB unit 8 of 8: N = 8, N.alpha = 3.2; B high once I_MS.RL > n.VT.ln(N.alpha), i.e. at about half nominal core current at every corner (tracks VT/R1)} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 480 0 0 {name=RL_1 spiceprefix=X model=res_high_po W=0.35 L=145 mult=1}
C {devices/lab_pin.sym} 360 510 0 0 {name=l12_M lab=rl_1}
C {devices/lab_pin.sym} 360 450 0 0 {name=l12_P lab=R}
C {devices/lab_pin.sym} 340 480 0 1 {name=l12_B lab=VSSA}
T {RL_1: RL: 2 x 145 kOhm, same material as R1, so the threshold I_th = n.VT.ln(3.2)/RL follows I = VT.ln8/R1 over corners and temperature} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 600 0 0 {name=RL_2 spiceprefix=X model=res_high_po W=0.35 L=145 mult=1}
C {devices/lab_pin.sym} 360 630 0 0 {name=l13_M lab=VSSA}
C {devices/lab_pin.sym} 360 570 0 0 {name=l13_P lab=rl_1}
C {devices/lab_pin.sym} 340 600 0 1 {name=l13_B lab=VSSA}
T {RL_2: second half of RL} 400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=MPI spiceprefix=X model=pfet_01v8 W=1 L=1 nf=1 mult=1}
C {devices/lab_pin.sym} 380 750 0 0 {name=l14_D lab=G}
C {devices/lab_pin.sym} 340 720 0 1 {name=l14_G lab=B}
C {devices/lab_pin.sym} 380 690 0 0 {name=l14_S lab=VDDA}
C {devices/lab_pin.sym} 380 720 0 0 {name=l14_B lab=VDDA}
T {MPI: inverter, drives G high while B is low; B near VDDA when running, so no static current} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 840 0 0 {name=MNI spiceprefix=X model=nfet_01v8 W=1 L=1 nf=1 mult=1}
C {devices/lab_pin.sym} 380 810 0 0 {name=l15_D lab=G}
C {devices/lab_pin.sym} 340 840 0 1 {name=l15_G lab=B}
C {devices/lab_pin.sym} 380 870 0 0 {name=l15_S lab=VSSA}
C {devices/lab_pin.sym} 380 840 0 0 {name=l15_B lab=VSSA}
T {MNI: inverter pull-down, holds G at 0 V when running} 400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MINJ_1 spiceprefix=X model=nfet_01v8 W=0.42 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l16_D lab=PG}
C {devices/lab_pin.sym} 700 0 0 1 {name=l16_G lab=G}
C {devices/lab_pin.sym} 740 30 0 0 {name=l16_S lab=NI}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16_B lab=VSSA}
T {MINJ_1: injector, upper of two W0.42/L16 in series (L 32 in all): 2.5-3.7 uA with G at VDDA, about the core's own current, so PG falls at about 0.2 V/us and the core cannot overshoot far before the sense lets go. The single W1/L8 device (17-22 uA) kicked the core to 3.5x its current at ss, 1.98 V, -40 C with a 1 us ramp; the OTA's recovery then undershot below the sense threshold and the injector fired again every 2.5 us (review R15; doc/failures.md)} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MINJ_2 spiceprefix=X model=nfet_01v8 W=0.42 L=16 nf=1 mult=1}
C {devices/lab_pin.sym} 740 90 0 0 {name=l17_D lab=NI}
C {devices/lab_pin.sym} 700 120 0 1 {name=l17_G lab=G}
C {devices/lab_pin.sym} 740 150 0 0 {name=l17_S lab=VSSA}
C {devices/lab_pin.sym} 740 120 0 0 {name=l17_B lab=VSSA}
T {MINJ_2: injector, lower of the two (see MINJ_1); off, the stack leaks less than the single device did (0.08 nA at ff_hot)} 760 100 0 0 0.2 0.2 {}
