v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cal_switches: HOLD = 1 opens the TG OTA_OUT-PG (dummies at PG, Chold PG-VDDA); INP to VB in run mode, to VA in CMP;
INN to VA always, with an always-off copy of the VB switch so both inputs carry the same junctions;
sense inverter OTA_OUT -> CMP_OUT powered by header/footer only in CMP, CMP_OUT clamped to VSSA outside CMP.
HOLDB and CMPB from equal inverters, so HOLD and CMP release on one edge. Figures: bench/switches.sp.} -200 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VA}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=OTA_OUT}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=INP}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=INN}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=HOLD}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=CMP}
C {devices/iopin.sym} -200 200 0 0 {name=p10 lab=CMP_OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIH_P spiceprefix=X model=pfet_01v8 W=2 L=0.35}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_D lab=HOLDB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_G lab=HOLD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_S lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_B lab=VDDA}
T {MIH_P: W/L 2/0.35 (L 0.15 leaks 57 nA/um off at ff_hot): HOLDB for the HOLD TG, edge well under 1 ns into about 30 fF} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MIH_N spiceprefix=X model=nfet_01v8 W=1 L=0.15}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1_D lab=HOLDB}
C {devices/lab_pin.sym} -20 120 0 1 {name=l1_G lab=HOLD}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1_S lab=VSSA}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1_B lab=VSSA}
T {MIH_N: W/L 1/0.15: pull-down of the HOLDB inverter, same delay as CMPB so HOLD and CMP release on one edge} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MIC_P spiceprefix=X model=pfet_01v8 W=2 L=0.35}
C {devices/lab_pin.sym} 20 270 0 0 {name=l2_D lab=CMPB}
C {devices/lab_pin.sym} -20 240 0 1 {name=l2_G lab=CMP}
C {devices/lab_pin.sym} 20 210 0 0 {name=l2_S lab=VDDA}
C {devices/lab_pin.sym} 20 240 0 0 {name=l2_B lab=VDDA}
T {MIC_P: W/L 2/0.35: CMPB, sized as the HOLDB inverter (one-edge release)} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MIC_N spiceprefix=X model=nfet_01v8 W=1 L=0.15}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3_D lab=CMPB}
C {devices/lab_pin.sym} -20 360 0 1 {name=l3_G lab=CMP}
C {devices/lab_pin.sym} 20 390 0 0 {name=l3_S lab=VSSA}
C {devices/lab_pin.sym} 20 360 0 0 {name=l3_B lab=VSSA}
T {MIC_N: W/L 1/0.15: pull-down of the CMPB inverter} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MHP spiceprefix=X model=pfet_01v8 W=8 L=0.35}
C {devices/lab_pin.sym} 20 510 0 0 {name=l4_D lab=PG}
C {devices/lab_pin.sym} -20 480 0 1 {name=l4_G lab=HOLD}
C {devices/lab_pin.sym} 20 450 0 0 {name=l4_S lab=OTA_OUT}
C {devices/lab_pin.sym} 20 480 0 0 {name=l4_B lab=VDDA}
T {MHP: W/L 8/0.35: P half, carries PG above about VDDA-1.0 V (ff_hot); regular, as an lvt P off with OTA_OUT at VDDA leaks 1.2 uA into PG at ff_hot; L 0.35 for pA leakage} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MHN spiceprefix=X model=nfet_01v8 W=8 L=0.15}
C {devices/lab_pin.sym} 20 570 0 0 {name=l5_D lab=PG}
C {devices/lab_pin.sym} -20 600 0 1 {name=l5_G lab=HOLDB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l5_S lab=OTA_OUT}
C {devices/lab_pin.sym} 20 600 0 0 {name=l5_B lab=VSSA}
T {MHN: W/L 8/0.15: N half, carries PG at VDDA-1.05..-1.25 V (the PG unit's VSG): 0.36 kOhm at ss_cold, 8 pA off at ff_hot} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MHPD spiceprefix=X model=pfet_01v8 W=4 L=0.35}
C {devices/lab_pin.sym} 20 750 0 0 {name=l6_D lab=PG}
C {devices/lab_pin.sym} -20 720 0 1 {name=l6_G lab=HOLDB}
C {devices/lab_pin.sym} 20 690 0 0 {name=l6_S lab=PG}
C {devices/lab_pin.sym} 20 720 0 0 {name=l6_B lab=VDDA}
T {MHPD: W/L 4/0.35: dummy half of MHP at PG, takes back its channel charge when HOLD switches} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MHND spiceprefix=X model=nfet_01v8 W=4 L=0.15}
C {devices/lab_pin.sym} 20 810 0 0 {name=l7_D lab=PG}
C {devices/lab_pin.sym} -20 840 0 1 {name=l7_G lab=HOLD}
C {devices/lab_pin.sym} 20 870 0 0 {name=l7_S lab=PG}
C {devices/lab_pin.sym} 20 840 0 0 {name=l7_B lab=VSSA}
T {MHND: W/L 4/0.15: dummy half of MHN at PG} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CH spiceprefix=X model=cap_mim_m3_1 W=10 L=10 MF=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l8_c0 lab=PG}
C {devices/lab_pin.sym} 360 30 0 0 {name=l8_c1 lab=VDDA}
T {CH: one 10 x 10 um MIM unit (0.2 pF): the mirror's gates (96 W4/L16 units) now hold PG, C_PG 32-34 pF; at ff_hot, code 63, drawn OTA, schematic core: six 27.3 um units (8.9 pF) kick 2.8 mV and phase margin 33.0 deg, one 3.9 mV and 35.8, this unit 4.2 mV and 36.3; drawn core 4.0 mV, 35.4 deg (kick at most 5; settle 0.60 mV at ss_cold with the 1 us ramp, at most 1): kick, startup and loop benches, doc/failures.md; bottom plate on VDDA} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 120 0 0 {name=MBP spiceprefix=X model=pfet_01v8_lvt W=8 L=0.35}
C {devices/lab_pin.sym} 380 150 0 0 {name=l9_D lab=INP}
C {devices/lab_pin.sym} 340 120 0 1 {name=l9_G lab=CMP}
C {devices/lab_pin.sym} 380 90 0 0 {name=l9_S lab=VB}
C {devices/lab_pin.sym} 380 120 0 0 {name=l9_B lab=VDDA}
T {MBP: W/L 8/0.35 lvt: INP to VB in run mode, conducts at 0.8 V at ss_cold (R11)} 400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=MBN spiceprefix=X model=nfet_01v8 W=4 L=0.15}
C {devices/lab_pin.sym} 380 210 0 0 {name=l10_D lab=INP}
C {devices/lab_pin.sym} 340 240 0 1 {name=l10_G lab=CMPB}
C {devices/lab_pin.sym} 380 270 0 0 {name=l10_S lab=VB}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10_B lab=VSSA}
T {MBN: W/L 4/0.15: N half of the INP-VB switch, low emitter voltages} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 360 0 0 {name=MAP spiceprefix=X model=pfet_01v8_lvt W=8 L=0.35}
C {devices/lab_pin.sym} 380 390 0 0 {name=l11_D lab=INP}
C {devices/lab_pin.sym} 340 360 0 1 {name=l11_G lab=CMPB}
C {devices/lab_pin.sym} 380 330 0 0 {name=l11_S lab=VA}
C {devices/lab_pin.sym} 380 360 0 0 {name=l11_B lab=VDDA}
T {MAP: W/L 8/0.35 lvt: INP to VA in CMP, matched to MNP} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=MAN spiceprefix=X model=nfet_01v8 W=4 L=0.15}
C {devices/lab_pin.sym} 380 450 0 0 {name=l12_D lab=INP}
C {devices/lab_pin.sym} 340 480 0 1 {name=l12_G lab=CMP}
C {devices/lab_pin.sym} 380 510 0 0 {name=l12_S lab=VA}
C {devices/lab_pin.sym} 380 480 0 0 {name=l12_B lab=VSSA}
T {MAN: W/L 4/0.15: N half of the INP-VA switch, matched to MNN} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 600 0 0 {name=MNP spiceprefix=X model=pfet_01v8_lvt W=8 L=0.35}
C {devices/lab_pin.sym} 380 630 0 0 {name=l13_D lab=INN}
C {devices/lab_pin.sym} 340 600 0 1 {name=l13_G lab=VSSA}
C {devices/lab_pin.sym} 380 570 0 0 {name=l13_S lab=VA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13_B lab=VDDA}
T {MNP: W/L 8/0.35 lvt: INN to VA, always on, same device as MAP so both inputs see one resistance} 400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=MNN spiceprefix=X model=nfet_01v8 W=4 L=0.15}
C {devices/lab_pin.sym} 380 690 0 0 {name=l14_D lab=INN}
C {devices/lab_pin.sym} 340 720 0 1 {name=l14_G lab=VDDA}
C {devices/lab_pin.sym} 380 750 0 0 {name=l14_S lab=VA}
C {devices/lab_pin.sym} 380 720 0 0 {name=l14_B lab=VSSA}
T {MNN: W/L 4/0.15: N half of the INN switch, matched to MAN} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 840 0 0 {name=MDP spiceprefix=X model=pfet_01v8_lvt W=8 L=0.35}
C {devices/lab_pin.sym} 380 870 0 0 {name=l15_D lab=INN}
C {devices/lab_pin.sym} 340 840 0 1 {name=l15_G lab=VDDA}
C {devices/lab_pin.sym} 380 810 0 0 {name=l15_S lab=VB}
C {devices/lab_pin.sym} 380 840 0 0 {name=l15_B lab=VDDA}
T {MDP: W/L 8/0.35: always-off copy of MBP, so INN carries the junctions and leakage that INP carries} 400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MDN spiceprefix=X model=nfet_01v8 W=4 L=0.15}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l16_D lab=INN}
C {devices/lab_pin.sym} 700 0 0 1 {name=l16_G lab=VSSA}
C {devices/lab_pin.sym} 740 30 0 0 {name=l16_S lab=VB}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16_B lab=VSSA}
T {MDN: W/L 4/0.15: always-off copy of MBN} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MSH spiceprefix=X model=pfet_01v8 W=1 L=0.35}
C {devices/lab_pin.sym} 740 150 0 0 {name=l17_D lab=NH}
C {devices/lab_pin.sym} 700 120 0 1 {name=l17_G lab=CMPB}
C {devices/lab_pin.sym} 740 90 0 0 {name=l17_S lab=VDDA}
C {devices/lab_pin.sym} 740 120 0 0 {name=l17_B lab=VDDA}
T {MSH: W/L 1/0.35: header, powers the sense inverter only in CMP; L 0.35 as L 0.15 leaks 57 nA off at ff_hot} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=MSP spiceprefix=X model=pfet_01v8 W=1 L=0.35}
C {devices/lab_pin.sym} 740 270 0 0 {name=l18_D lab=CMP_OUT}
C {devices/lab_pin.sym} 700 240 0 1 {name=l18_G lab=OTA_OUT}
C {devices/lab_pin.sym} 740 210 0 0 {name=l18_S lab=NH}
C {devices/lab_pin.sym} 740 240 0 0 {name=l18_B lab=VDDA}
T {MSP: W/L 1/0.35: sense inverter P, 2 fF on OTA_OUT} 760 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=MSN spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
C {devices/lab_pin.sym} 740 330 0 0 {name=l19_D lab=CMP_OUT}
C {devices/lab_pin.sym} 700 360 0 1 {name=l19_G lab=OTA_OUT}
C {devices/lab_pin.sym} 740 390 0 0 {name=l19_S lab=NF}
C {devices/lab_pin.sym} 740 360 0 0 {name=l19_B lab=VSSA}
T {MSN: W/L 0.5/0.15: sense inverter N; with MSP the threshold is 0.75 V at tt, 0.67 ss_cold, 0.79 ff_hot, near the run-mode OUT (PG bias 0.37-0.93 V)} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MSF spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
C {devices/lab_pin.sym} 740 450 0 0 {name=l20_D lab=NF}
C {devices/lab_pin.sym} 700 480 0 1 {name=l20_G lab=CMP}
C {devices/lab_pin.sym} 740 510 0 0 {name=l20_S lab=VSSA}
C {devices/lab_pin.sym} 740 480 0 0 {name=l20_B lab=VSSA}
T {MSF: W/L 0.5/0.15: footer, opens the inverter outside CMP} 760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MSC spiceprefix=X model=nfet_01v8 W=0.5 L=0.15}
C {devices/lab_pin.sym} 740 570 0 0 {name=l21_D lab=CMP_OUT}
C {devices/lab_pin.sym} 700 600 0 1 {name=l21_G lab=CMPB}
C {devices/lab_pin.sym} 740 630 0 0 {name=l21_S lab=VSSA}
C {devices/lab_pin.sym} 740 600 0 0 {name=l21_B lab=VSSA}
T {MSC: W/L 0.5/0.15: clamp, holds CMP_OUT at VSSA (logic 0) whenever CMP = 0} 760 580 0 0 0.2 0.2 {}
