v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
bias.sch: beta-multiplier reference with start-up
------------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=AVDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=VSS}
T {Weak inversion keeps the spread near T/R. 10 uA at typical} -300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP3 W=20 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MP3_s lab=AVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MP3_g lab=PGATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MP3_d lab=PGATE}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MP3_b lab=AVDD}
T {L 4 um: mirror accuracy against AVDD} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MP4 W=20 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_MP4_s lab=AVDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=l_MP4_g lab=PGATE}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_MP4_d lab=NGATE}
C {devices/lab_pin.sym} 20 160 0 1 {name=l_MP4_b lab=AVDD}
T {matches MP3} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN1 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MN1_d lab=NGATE}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MN1_g lab=NGATE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MN1_s lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MN1_b lab=VSS}
T {wide: weak inversion at 10 uA} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MN2 W=160 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l_MN2_d lab=PGATE}
C {devices/lab_pin.sym} 380 160 0 0 {name=l_MN2_g lab=NGATE}
C {devices/lab_pin.sym} 420 190 0 1 {name=l_MN2_s lab=DEGEN}
C {devices/lab_pin.sym} 420 160 0 1 {name=l_MN2_b lab=VSS}
T {4x MN1: ln 4 sets the drop on R1} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=R1 W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 290 0 1 {name=l_R1_p lab=DEGEN}
C {devices/lab_pin.sym} 400 350 0 1 {name=l_R1_m lab=VSS}
C {devices/lab_pin.sym} 380 320 0 0 {name=l_R1_b lab=VSS}
T {about 6 kohm: 10 uA} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MN5 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_MN5_d lab=IBIAS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_MN5_g lab=NGATE}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MN5_s lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_MN5_b lab=VSS}
T {copy of MN1: sinks the reference from the buffer} 860 -20 0 0 0.2 0.2 {}
T {Start-up senses NGATE all the time, so a stopped reference restarts} 800 100 0 0 0.2 0.2 {}
T {while AVDD stays up. MS4 and MS3 draw under 0.3 uA while running.} 800 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MS1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_MS1_d lab=PGATE}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_MS1_g lab=KICK}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_MS1_s lab=NGATE}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_MS1_b lab=VSS}
T {small: any current starts the loop. Vgs near -0.8 V once running} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 360 0 0 {name=MS2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l_MS2_d lab=KICK}
C {devices/lab_pin.sym} 780 360 0 0 {name=l_MS2_g lab=NGATE}
C {devices/lab_pin.sym} 820 390 0 1 {name=l_MS2_s lab=VSS}
C {devices/lab_pin.sym} 820 360 0 1 {name=l_MS2_b lab=VSS}
T {one finger of MN1: sinks 2.5 uA, far above MS3} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 520 0 0 {name=MS3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=l_MS3_s lab=PULLUP}
C {devices/lab_pin.sym} 780 520 0 0 {name=l_MS3_g lab=NGATE}
C {devices/lab_pin.sym} 820 550 0 1 {name=l_MS3_d lab=KICK}
C {devices/lab_pin.sym} 820 520 0 1 {name=l_MS3_b lab=AVDD}
T {narrow and long, gate on NGATE: weak once running} 860 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 680 0 0 {name=MS4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 650 0 1 {name=l_MS4_s lab=AVDD}
C {devices/lab_pin.sym} 780 680 0 0 {name=l_MS4_g lab=PULLUP}
C {devices/lab_pin.sym} 820 710 0 1 {name=l_MS4_d lab=PULLUP}
C {devices/lab_pin.sym} 820 680 0 1 {name=l_MS4_b lab=AVDD}
T {diode: drops a threshold off the pull-up} 860 660 0 0 0.2 0.2 {}
