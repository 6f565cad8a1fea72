v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_driver.sch: track select and complementary phases} -100 -480 0 0 0.5 0.5 {}
T {ports} -100 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -80 -380 0 0 {name=p1 lab=SAMPLE}
C {devices/iopin.sym} -80 -350 0 0 {name=p2 lab=SEQ_TRACK}
C {devices/iopin.sym} -80 -320 0 0 {name=p3 lab=TEST_MODE}
C {devices/iopin.sym} -80 -290 0 0 {name=p4 lab=TRK}
C {devices/iopin.sym} -80 -260 0 0 {name=p5 lab=TRKB}
C {devices/iopin.sym} -80 -230 0 0 {name=p6 lab=DVDD}
C {devices/iopin.sym} -80 -200 0 0 {name=p7 lab=VSS}

T {TEST_MODE inverter} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=TEST_MODE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=DVDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TMB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MTN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=TEST_MODE}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=TMB}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {minimum: static select} -40 200 0 0 0.2 0.2 {}

T {select: SEL = TEST_MODE ? SEQ_TRACK : SAMPLE} 300 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MAP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=SAMPLE}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l10 lab=DVDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=NSAMPLE}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MAP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 0 0 0 {name=l13 lab=TMB}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l14 lab=DVDD}
C {devices/lab_pin.sym} 470 30 0 1 {name=l15 lab=NSAMPLE}
C {devices/lab_pin.sym} 470 0 0 1 {name=l16 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MAN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 0 {name=l17 lab=SAMPLE}
C {devices/lab_pin.sym} 320 120 0 1 {name=l18 lab=NSAMPLE}
C {devices/lab_pin.sym} 320 180 0 1 {name=l19 lab=NA}
C {devices/lab_pin.sym} 320 150 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 150 0 0 {name=MAN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 150 0 0 {name=l21 lab=TMB}
C {devices/lab_pin.sym} 470 120 0 1 {name=l22 lab=NA}
C {devices/lab_pin.sym} 470 180 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 470 150 0 1 {name=l24 lab=VSS}
T {NAND2, series pair at twice the width} 260 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 630 0 0 0 {name=l25 lab=SEQ_TRACK}
C {devices/lab_pin.sym} 670 -30 0 1 {name=l26 lab=DVDD}
C {devices/lab_pin.sym} 670 30 0 1 {name=l27 lab=NSEQ}
C {devices/lab_pin.sym} 670 0 0 1 {name=l28 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=TEST_MODE}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l30 lab=DVDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 lab=NSEQ}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 150 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 630 150 0 0 {name=l33 lab=SEQ_TRACK}
C {devices/lab_pin.sym} 670 120 0 1 {name=l34 lab=NSEQ}
C {devices/lab_pin.sym} 670 180 0 1 {name=l35 lab=NB}
C {devices/lab_pin.sym} 670 150 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MBN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l37 lab=TEST_MODE}
C {devices/lab_pin.sym} 820 120 0 1 {name=l38 lab=NB}
C {devices/lab_pin.sym} 820 180 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 1 {name=l40 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MCP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l41 lab=NSAMPLE}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l42 lab=DVDD}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l43 lab=SEL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l44 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=MCP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l45 lab=NSEQ}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l46 lab=DVDD}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l47 lab=SEL}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l48 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MCN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 150 0 0 {name=l49 lab=NSAMPLE}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l50 lab=SEL}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l51 lab=NC}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 150 0 0 {name=MCN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 150 0 0 {name=l53 lab=NSEQ}
C {devices/lab_pin.sym} 1170 120 0 1 {name=l54 lab=NC}
C {devices/lab_pin.sym} 1170 180 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1170 150 0 1 {name=l56 lab=VSS}

T {true phase: two inverters} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MDP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l57 lab=SEL}
C {devices/lab_pin.sym} 20 470 0 1 {name=l58 lab=DVDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l59 lab=SELB}
C {devices/lab_pin.sym} 20 500 0 1 {name=l60 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MDN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 650 0 0 {name=l61 lab=SEL}
C {devices/lab_pin.sym} 20 620 0 1 {name=l62 lab=SELB}
C {devices/lab_pin.sym} 20 680 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=MTRKP W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 500 0 0 {name=l65 lab=SELB}
C {devices/lab_pin.sym} 270 470 0 1 {name=l66 lab=DVDD}
C {devices/lab_pin.sym} 270 530 0 1 {name=l67 lab=TRK}
C {devices/lab_pin.sym} 270 500 0 1 {name=l68 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 650 0 0 {name=MTRKN W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 650 0 0 {name=l69 lab=SELB}
C {devices/lab_pin.sym} 270 620 0 1 {name=l70 lab=TRK}
C {devices/lab_pin.sym} 270 680 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 270 650 0 1 {name=l72 lab=VSS}
T {drives 3 um of core gates in 100 ps} 210 700 0 0 0.2 0.2 {}

T {complement: pass gate and inverter, matched to the two inverters} 500 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 500 0 0 {name=MPASSP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 500 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 570 470 0 1 {name=l74 lab=SEL}
C {devices/lab_pin.sym} 570 530 0 1 {name=l75 lab=SELD}
C {devices/lab_pin.sym} 570 500 0 1 {name=l76 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 650 0 0 {name=MPASSN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 650 0 0 {name=l77 lab=DVDD}
C {devices/lab_pin.sym} 570 620 0 1 {name=l78 lab=SEL}
C {devices/lab_pin.sym} 570 680 0 1 {name=l79 lab=SELD}
C {devices/lab_pin.sym} 570 650 0 1 {name=l80 lab=VSS}
T {delay of one small inverter} 510 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MTRKBP W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 500 0 0 {name=l81 lab=SELD}
C {devices/lab_pin.sym} 820 470 0 1 {name=l82 lab=DVDD}
C {devices/lab_pin.sym} 820 530 0 1 {name=l83 lab=TRKB}
C {devices/lab_pin.sym} 820 500 0 1 {name=l84 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=MTRKBN W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 650 0 0 {name=l85 lab=SELD}
C {devices/lab_pin.sym} 820 620 0 1 {name=l86 lab=TRKB}
C {devices/lab_pin.sym} 820 680 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 820 650 0 1 {name=l88 lab=VSS}
T {same as the TRK inverter} 760 700 0 0 0.2 0.2 {}
