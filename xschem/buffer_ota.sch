v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
buffer_ota.sch: two-stage Miller buffer amplifier
------------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} -300 -60 0 0 {name=p6 lab=VSS}
T {Mirror ratios 1 : 3 : 10 from IBIAS (10 uA), 140 uA in all} -300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP0 W=20 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MP0_s lab=AVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MP0_g lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MP0_d lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MP0_b lab=AVDD}
T {reference diode, L 4 um for mirror output resistance} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MP5 W=60 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_MP5_s lab=AVDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=l_MP5_g lab=IBIAS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_MP5_d lab=TAIL}
C {devices/lab_pin.sym} 20 160 0 1 {name=l_MP5_b lab=AVDD}
T {tail 3x: slew 10 V/us into Cc at the lowest bias} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MP7 W=200 L=4 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MP7_s lab=AVDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l_MP7_g lab=IBIAS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_MP7_d lab=OUT}
C {devices/lab_pin.sym} 20 320 0 1 {name=l_MP7_b lab=AVDD}
T {output source 10x: slew into 2 pF plus Cc} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP1 W=36 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MP1_s lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MP1_g lab=INN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MP1_d lab=MIRROR}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MP1_b lab=TAIL}
T {L 3 um for first-stage gain, W/L 12 keeps the poles high} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MP2 W=36 L=3 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l_MP2_s lab=TAIL}
C {devices/lab_pin.sym} 380 160 0 0 {name=l_MP2_g lab=INP}
C {devices/lab_pin.sym} 420 190 0 1 {name=l_MP2_d lab=FIRST}
C {devices/lab_pin.sym} 420 160 0 1 {name=l_MP2_b lab=TAIL}
T {bulk on source: no body effect at 1.45 V} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 320 0 0 {name=MN3 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l_MN3_d lab=MIRROR}
C {devices/lab_pin.sym} 380 320 0 0 {name=l_MN3_g lab=MIRROR}
C {devices/lab_pin.sym} 420 350 0 1 {name=l_MN3_s lab=VSS}
C {devices/lab_pin.sym} 420 320 0 1 {name=l_MN3_b lab=VSS}
T {L 2 um for gain, short enough for the mirror pole} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MN4 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l_MN4_d lab=FIRST}
C {devices/lab_pin.sym} 380 480 0 0 {name=l_MN4_g lab=MIRROR}
C {devices/lab_pin.sym} 420 510 0 1 {name=l_MN4_s lab=VSS}
C {devices/lab_pin.sym} 420 480 0 1 {name=l_MN4_b lab=VSS}
T {matches MN3} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MN6 W=200 L=2 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_MN6_d lab=OUT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_MN6_g lab=FIRST}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MN6_s lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_MN6_b lab=VSS}
T {wide: stays saturated at 0.35 V output, fast_hot} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RZ W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l_RZ_p lab=FIRST}
C {devices/lab_pin.sym} 800 230 0 1 {name=l_RZ_m lab=COMP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_RZ_b lab=VSS}
T {about 7 kohm: zero near the second pole, for the ATEST load too} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 360 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 330 0 1 {name=l_CC_t lab=COMP}
C {devices/lab_pin.sym} 800 390 0 1 {name=l_CC_b lab=OUT}
T {1 pF: 10 MHz minimum unity-gain frequency} 860 340 0 0 0.2 0.2 {}
