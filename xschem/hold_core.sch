v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold_core.sch: balanced switch, bootstrap and hold capacitor} -100 -480 0 0 0.5 0.5 {}
T {ports} -100 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -80 -380 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -80 -350 0 0 {name=p2 lab=HOLD}
C {devices/iopin.sym} -80 -320 0 0 {name=p3 lab=TRK}
C {devices/iopin.sym} -80 -290 0 0 {name=p4 lab=TRKB}
C {devices/iopin.sym} -80 -260 0 0 {name=p5 lab=DVDD}
C {devices/iopin.sym} -80 -230 0 0 {name=p6 lab=VSS}

T {switch pair} 380 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP W=11.7 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l1 lab=PGATE}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l2 lab=VIN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l3 lab=HOLD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 lab=DVDD}
T {W 11.7 um: sets the balance at 0.9 V; standard VT
because the low-VT device spread the step by 4 mV
over the skew corners and leaked at fs_hot} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN W=1.82 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=NGATE}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=HOLD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {W 1.82 um: where the sizing bench steps at sf_cold and
fs_hot are equal and opposite for Wp 11.7 um, which centres
the corners (Algorithm 1 alone gives 1.59 um at typical)} 460 -40 0 0 0.2 0.2 {}

T {row-end dummies, off, on the VIN diffusion} 900 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPD1 W=5.85 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l9 lab=DVDD}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l12 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -200 0 0 {name=MPD2 W=5.85 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l13 lab=DVDD}
C {devices/lab_pin.sym} 1170 -230 0 1 {name=l14 lab=VIN}
C {devices/lab_pin.sym} 1170 -170 0 1 {name=l15 lab=VIN}
C {devices/lab_pin.sym} 1170 -200 0 1 {name=l16 lab=DVDD}
T {one finger of MP each} 1210 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND1 W=0.91 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l18 lab=VIN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 lab=VIN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 0 0 0 {name=MND2 W=0.91 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l22 lab=VIN}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l24 lab=VSS}
T {one finger of MN each} 1210 -10 0 0 0.2 0.2 {}

T {hold capacitor} 380 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CH model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 1 {name=l25 lab=HOLD}
C {devices/lab_pin.sym} 400 280 0 1 {name=l26 lab=VSS}
T {22.4 x 22.4 um: 1 pF, top plate on HOLD} 440 240 0 0 0.2 0.2 {}

T {NMOS gate bootstrap} -20 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 lab=TRKB}
C {devices/lab_pin.sym} 20 470 0 1 {name=l28 lab=BOT}
C {devices/lab_pin.sym} 20 530 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l30 lab=VSS}
T {recharges CB in 250 ns} -40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=MB2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 500 0 0 {name=l31 lab=NGATE}
C {devices/lab_pin.sym} 270 470 0 1 {name=l32 lab=TOP}
C {devices/lab_pin.sym} 270 530 0 1 {name=l33 lab=DVDD}
C {devices/lab_pin.sym} 270 500 0 1 {name=l34 lab=TOP}
T {recharges CB; well on TOP. L 0.5 um: at 0.15 um its
off current drained NGATE by 80 mV/us at fs_hot} 210 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MB3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 500 0 0 {name=l35 lab=PBOOT}
C {devices/lab_pin.sym} 520 470 0 1 {name=l36 lab=TOP}
C {devices/lab_pin.sym} 520 530 0 1 {name=l37 lab=NGATE}
C {devices/lab_pin.sym} 520 500 0 1 {name=l38 lab=TOP}
T {raises NGATE in about 1 ns} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=MB4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 500 0 0 {name=l39 lab=NGATE}
C {devices/lab_pin.sym} 770 470 0 1 {name=l40 lab=BOT}
C {devices/lab_pin.sym} 770 530 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 770 500 0 1 {name=l42 lab=VSS}
T {lifts BOT to VIN} 720 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MB5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l43 lab=NGATE}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l44 lab=PBOOT}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l45 lab=BOT}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l46 lab=VSS}
T {minimum: holds PBOOT on BOT} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 500 0 0 {name=MB6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l47 lab=TRK}
C {devices/lab_pin.sym} 1270 470 0 1 {name=l48 lab=DVDD}
C {devices/lab_pin.sym} 1270 530 0 1 {name=l49 lab=PBOOT}
C {devices/lab_pin.sym} 1270 500 0 1 {name=l50 lab=DVDD}
T {minimum: turns MB3 off in hold} 1210 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MB7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l51 lab=TRK}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l52 lab=PBOOT}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l53 lab=BOT}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l54 lab=VSS}
T {minimum: starts MB3 before NGATE rises} 1460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l55 lab=DVDD}
C {devices/lab_pin.sym} 20 770 0 1 {name=l56 lab=NGATE}
C {devices/lab_pin.sym} 20 830 0 1 {name=l57 lab=NCAS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l58 lab=VSS}
T {cascode: keeps MB9 below DVDD} -40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 800 0 0 {name=MB9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 800 0 0 {name=l59 lab=TRKB}
C {devices/lab_pin.sym} 270 770 0 1 {name=l60 lab=NCAS}
C {devices/lab_pin.sym} 270 830 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 270 800 0 1 {name=l62 lab=VSS}
T {NMOS turn-off edge, matched to MIP} 210 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 1 {name=l63 lab=TOP}
C {devices/lab_pin.sym} 500 830 0 1 {name=l64 lab=BOT}
T {200 fF: ten times the NGATE load} 540 790 0 0 0.2 0.2 {}

T {PMOS gate inverter} 730 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l65 lab=TRK}
C {devices/lab_pin.sym} 820 770 0 1 {name=l66 lab=DVDD}
C {devices/lab_pin.sym} 820 830 0 1 {name=l67 lab=PGATE}
C {devices/lab_pin.sym} 820 800 0 1 {name=l68 lab=DVDD}
T {PMOS turn-off edge, matched to MB9} 760 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 800 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 800 0 0 {name=l69 lab=TRK}
C {devices/lab_pin.sym} 1070 770 0 1 {name=l70 lab=PGATE}
C {devices/lab_pin.sym} 1070 830 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1070 800 0 1 {name=l72 lab=VSS}
T {turns MP on at the start of track} 1010 860 0 0 0.2 0.2 {}
