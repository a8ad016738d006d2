v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_filter: VREF = IN low-passed by Rf (res_xhigh_po, 4 legs, 16 MOhm) and Cf (cap_mim_m3_1, 4 units, 27 pF): pole 344 Hz at tt (noise bench, CI run of 7602888);
a TG bypass across Rf while BYP = 1, with half-size dummies at OUT. ngspice gives res_xhigh_po no tempco and no noise:
Rf's 4kTR is added explicitly in the noise bench.} -200 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=IN}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=BYP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MBI_P spiceprefix=X model=pfet_01v8 W=1 L=0.35}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_D lab=BYPB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_G lab=BYP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_S lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_B lab=VDDA}
T {MBI_P: W/L 1/0.35: BYPB inverter, L 0.35 for pA leakage at ff_hot} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MBI_N spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1_D lab=BYPB}
C {devices/lab_pin.sym} -20 120 0 1 {name=l1_G lab=BYP}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1_S lab=VSSA}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1_B lab=VSSA}
T {MBI_N: W/L 0.5/0.15: BYPB inverter pull-down} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MSP spiceprefix=X model=pfet_01v8_lvt W=1 L=0.35}
C {devices/lab_pin.sym} 20 270 0 0 {name=l2_D lab=OUT}
C {devices/lab_pin.sym} -20 240 0 1 {name=l2_G lab=BYPB}
C {devices/lab_pin.sym} 20 210 0 0 {name=l2_S lab=IN}
C {devices/lab_pin.sym} 20 240 0 0 {name=l2_B lab=VDDA}
T {MSP: W/L 1/0.35 lvt: bypass P half, 8.4 kOhm at IN = 1.23 V at ss_cold (a regular pfet W=2 is 28 kOhm); small for little charge at opening} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MSN spiceprefix=X model=nfet_01v8 W=0.84 L=0.15}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3_D lab=OUT}
C {devices/lab_pin.sym} -20 360 0 1 {name=l3_G lab=BYP}
C {devices/lab_pin.sym} 20 390 0 0 {name=l3_S lab=IN}
C {devices/lab_pin.sym} 20 360 0 0 {name=l3_B lab=VSSA}
T {MSN: W/L 0.84/0.15: bypass N half, conducts at ff_hot (Vgs 0.75 V), its charge opposes MSP's} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MDP spiceprefix=X model=pfet_01v8_lvt W=0.5 L=0.35}
C {devices/lab_pin.sym} 20 510 0 0 {name=l4_D lab=OUT}
C {devices/lab_pin.sym} -20 480 0 1 {name=l4_G lab=BYP}
C {devices/lab_pin.sym} 20 450 0 0 {name=l4_S lab=OUT}
C {devices/lab_pin.sym} 20 480 0 0 {name=l4_B lab=VDDA}
T {MDP: W/L 0.5/0.35: dummy half of MSP at OUT, takes back its charge when the bypass opens} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDN spiceprefix=X model=nfet_01v8 W=0.42 L=0.15}
C {devices/lab_pin.sym} 20 570 0 0 {name=l5_D lab=OUT}
C {devices/lab_pin.sym} -20 600 0 1 {name=l5_G lab=BYPB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l5_S lab=OUT}
C {devices/lab_pin.sym} 20 600 0 0 {name=l5_B lab=VSSA}
T {MDN: W/L 0.42/0.15: dummy half of MSN at OUT} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 720 0 0 {name=R1 spiceprefix=X model=res_xhigh_po W=0.35 L=542}
C {devices/lab_pin.sym} 0 750 0 0 {name=l6_M lab=R12}
C {devices/lab_pin.sym} 0 690 0 0 {name=l6_P lab=IN}
C {devices/lab_pin.sym} -20 720 0 1 {name=l6_B lab=VSSA}
T {R1: 0.35x542 um, 4.0 MOhm: one of four legs of Rf = 16 MOhm (2 kOhm/sq); noiseless and without tempco in ngspice} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 840 0 0 {name=R2 spiceprefix=X model=res_xhigh_po W=0.35 L=542}
C {devices/lab_pin.sym} 0 870 0 0 {name=l7_M lab=R23}
C {devices/lab_pin.sym} 0 810 0 0 {name=l7_P lab=R12}
C {devices/lab_pin.sym} -20 840 0 1 {name=l7_B lab=VSSA}
T {R2: 0.35x542 um, 4.0 MOhm: Rf leg 2} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 0 0 0 {name=R3 spiceprefix=X model=res_xhigh_po W=0.35 L=542}
C {devices/lab_pin.sym} 360 30 0 0 {name=l8_M lab=R34}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l8_P lab=R23}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8_B lab=VSSA}
T {R3: 0.35x542 um, 4.0 MOhm: Rf leg 3} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 120 0 0 {name=R4 spiceprefix=X model=res_xhigh_po W=0.35 L=542}
C {devices/lab_pin.sym} 360 150 0 0 {name=l9_M lab=OUT}
C {devices/lab_pin.sym} 360 90 0 0 {name=l9_P lab=R34}
C {devices/lab_pin.sym} 340 120 0 1 {name=l9_B lab=VSSA}
T {R4: 0.35x542 um, 4.0 MOhm: Rf leg 4} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 240 0 0 {name=C1 spiceprefix=X model=cap_mim_m3_1 W=58 L=58 MF=1}
C {devices/lab_pin.sym} 360 210 0 0 {name=l10_c0 lab=OUT}
C {devices/lab_pin.sym} 360 270 0 0 {name=l10_c1 lab=VSSA}
T {C1: 58x58 um, 6.8 pF: one of four units of Cf = 27 pF (24 pF at cap low), pole at ff_hot (res and cap low) 451 Hz as ngspice has it, 523 Hz with the card's Rf tempco at 85 C (noise bench, CI run of 7602888): over the 500 Hz budget; 53x53 units gave 531 Hz without the tempco; bottom plate on VSSA} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 360 0 0 {name=C2 spiceprefix=X model=cap_mim_m3_1 W=58 L=58 MF=1}
C {devices/lab_pin.sym} 360 330 0 0 {name=l11_c0 lab=OUT}
C {devices/lab_pin.sym} 360 390 0 0 {name=l11_c1 lab=VSSA}
T {C2: 58x58 um, 6.8 pF: Cf unit 2} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 480 0 0 {name=C3 spiceprefix=X model=cap_mim_m3_1 W=58 L=58 MF=1}
C {devices/lab_pin.sym} 360 450 0 0 {name=l12_c0 lab=OUT}
C {devices/lab_pin.sym} 360 510 0 0 {name=l12_c1 lab=VSSA}
T {C3: 58x58 um, 6.8 pF: Cf unit 3} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 600 0 0 {name=C4 spiceprefix=X model=cap_mim_m3_1 W=58 L=58 MF=1}
C {devices/lab_pin.sym} 360 570 0 0 {name=l13_c0 lab=OUT}
C {devices/lab_pin.sym} 360 630 0 0 {name=l13_c1 lab=VSSA}
T {C4: 58x58 um, 6.8 pF: Cf unit 4} 400 580 0 0 0.2 0.2 {}
