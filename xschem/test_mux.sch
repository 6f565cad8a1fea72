v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test_mux.sch: ATEST transmission gate with level shifter} -400 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=ATEST}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=TEST_MODE}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=DVDD}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=VSS}
T {ATEST switch} 0 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MSN W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=ON}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l3 lab=ATEST}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l4 lab=VSS}
T {10 um: below 0.9 kohm at fs_hot 1.3 V, 2 kohm budget} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MSP W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=ONB}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l6 lab=ATEST}
C {devices/lab_pin.sym} 20 30 2 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 20 0 2 0 {name=l8 lab=AVDD}
T {5 um: helps near 1.3 V only, kept small for VOUT load} 60 -10 0 0 0.2 0.2 {}
T {AVDD output inverters} 0 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MO1P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 230 2 0 {name=l10 lab=ON}
C {devices/lab_pin.sym} 20 290 2 0 {name=l11 lab=AVDD}
C {devices/lab_pin.sym} 20 260 2 0 {name=l12 lab=AVDD}
T {1 um: drives 10 um gate, speed not needed} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=MO1N W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 20 330 2 0 {name=l14 lab=ON}
C {devices/lab_pin.sym} 20 390 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 360 2 0 {name=l16 lab=VSS}
T {0.5 um: minimum, equal load on latch nodes} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MO2P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 480 0 0 {name=l17 lab=B}
C {devices/lab_pin.sym} 20 450 2 0 {name=l18 lab=ONB}
C {devices/lab_pin.sym} 20 510 2 0 {name=l19 lab=AVDD}
C {devices/lab_pin.sym} 20 480 2 0 {name=l20 lab=AVDD}
T {1 um: same as the other output inverter} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 580 0 0 {name=MO2N W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l21 lab=B}
C {devices/lab_pin.sym} 20 550 2 0 {name=l22 lab=ONB}
C {devices/lab_pin.sym} 20 610 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 580 2 0 {name=l24 lab=VSS}
T {0.5 um: drives 5 um gate} 60 570 0 0 0.2 0.2 {}
T {level shifter} 700 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=MPA W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l25 lab=B}
C {devices/lab_pin.sym} 720 -130 2 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 720 -70 2 0 {name=l27 lab=AVDD}
C {devices/lab_pin.sym} 720 -100 2 0 {name=l28 lab=AVDD}
T {L 1 um: twice PB, so A wins the power-up race} 760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MPB W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l29 lab=A}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l30 lab=B}
C {devices/lab_pin.sym} 720 30 2 0 {name=l31 lab=AVDD}
C {devices/lab_pin.sym} 720 0 2 0 {name=l32 lab=AVDD}
T {L 2 um: weak, B stays low as AVDD ramps} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 160 0 0 {name=MNA W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 160 0 0 {name=l33 lab=TEST_MODE}
C {devices/lab_pin.sym} 720 130 2 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 720 190 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 160 2 0 {name=l36 lab=VSS}
T {2 um: beats PA with 1.62 V gate at slow_cold} 760 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 260 0 0 {name=MNB W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 260 0 0 {name=l37 lab=TMB}
C {devices/lab_pin.sym} 720 230 2 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 720 290 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 260 2 0 {name=l40 lab=VSS}
T {2 um: same as NA} 760 250 0 0 0.2 0.2 {}
T {DVDD inverter} 700 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 500 0 0 {name=l41 lab=TEST_MODE}
C {devices/lab_pin.sym} 720 470 2 0 {name=l42 lab=TMB}
C {devices/lab_pin.sym} 720 530 2 0 {name=l43 lab=DVDD}
C {devices/lab_pin.sym} 720 500 2 0 {name=l44 lab=DVDD}
T {1 um: drives one 2 um gate} 760 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 600 0 0 {name=l45 lab=TEST_MODE}
C {devices/lab_pin.sym} 720 570 2 0 {name=l46 lab=TMB}
C {devices/lab_pin.sym} 720 630 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 600 2 0 {name=l48 lab=VSS}
T {0.5 um: half of PMOS for mobility} 760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -260 0 0 {name=MNK W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l49 lab=A}
C {devices/lab_pin.sym} 720 -290 2 0 {name=l50 lab=B}
C {devices/lab_pin.sym} 720 -230 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 720 -260 2 0 {name=l52 lab=VSS}
T {keeps B low whenever A is high, also with DVDD absent} 760 -270 0 0 0.2 0.2 {}
