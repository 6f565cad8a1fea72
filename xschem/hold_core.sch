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
C {devices/iopin.sym} -80 -230 0 0 {name=p6 lab=VB}
C {devices/iopin.sym} -80 -200 0 0 {name=p7 lab=VSS}

T {switch pair} 380 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l1 lab=PGATE}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l2 lab=VIN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l3 lab=HOLD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 lab=DVDD}
T {W 3 um: its channel charge switches on near 0.9 V,
so a wider PMOS bends the step curve and spreads it
over temperature. MC carries the rest of the balance} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN W=5.6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=NGATE}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=HOLD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {W 5.6 um: steps at sf_cold and fs_hot equal and opposite
on the extracted core (sizing bench); tau under 0.5 ns} 460 -40 0 0 0.2 0.2 {}

T {row-end dummies, off, on the VIN diffusion} 900 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPD1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l11 lab=DVDD}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l12 lab=VIN}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l14 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -200 0 0 {name=MPD2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l15 lab=DVDD}
C {devices/lab_pin.sym} 1170 -230 0 1 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 1170 -170 0 1 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 1170 -200 0 1 {name=l18 lab=DVDD}
T {one finger of MP each} 1210 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND1 W=2.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l20 lab=VIN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l21 lab=VIN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 0 0 0 {name=MND2 W=2.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l24 lab=VIN}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l25 lab=VIN}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l26 lab=VSS}
T {one finger of MN each} 1210 -10 0 0 0.2 0.2 {}

T {hold capacitor} 380 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CH model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 220 0 1 {name=l27 lab=HOLD}
C {devices/lab_pin.sym} 400 280 0 1 {name=l28 lab=VSS}
T {22.4 x 22.4 um: 1 pF, top plate on HOLD} 440 240 0 0 0.2 0.2 {}

T {NMOS gate bootstrap} -20 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 1 {name=l29 lab=TOP}
C {devices/lab_pin.sym} 0 530 0 1 {name=l30 lab=BOT}
T {16 um, 520 fF: 16 times the NGATE load, so TOP ends
under 0.3 V below VB when BOT is grounded} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=MB2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 500 0 0 {name=l31 lab=NGATE}
C {devices/lab_pin.sym} 270 470 0 1 {name=l32 lab=TOP}
C {devices/lab_pin.sym} 270 530 0 1 {name=l33 lab=VB}
C {devices/lab_pin.sym} 270 500 0 1 {name=l34 lab=TOP}
T {recharges CB from VB in hold; well on TOP.
L 0.5 um: at 0.15 um its off current drained
NGATE by 80 mV/us at fs_hot} 210 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MB3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 500 0 0 {name=l35 lab=PBOOT}
C {devices/lab_pin.sym} 520 470 0 1 {name=l36 lab=TOP}
C {devices/lab_pin.sym} 520 530 0 1 {name=l37 lab=NGATE}
C {devices/lab_pin.sym} 520 500 0 1 {name=l38 lab=TOP}
T {raises NGATE in about 1 ns} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=MB4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 500 0 0 {name=l39 lab=NGATE}
C {devices/lab_pin.sym} 770 470 0 1 {name=l40 lab=BOT}
C {devices/lab_pin.sym} 770 530 0 1 {name=l41 lab=BMID}
C {devices/lab_pin.sym} 770 500 0 1 {name=l42 lab=VSS}
T {lifts BOT only once NGATE is up} 710 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MB4N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l43 lab=TRK}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l44 lab=BMID}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 500 0 0 {name=MB4P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l47 lab=TRKB}
C {devices/lab_pin.sym} 1270 470 0 1 {name=l48 lab=VIN}
C {devices/lab_pin.sym} 1270 530 0 1 {name=l49 lab=BMID}
C {devices/lab_pin.sym} 1270 500 0 1 {name=l50 lab=DVDD}
T {input gate of the bottom plate: opens at the
driver's hold edge, before MB1 grounds BOT} 1210 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MB10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l51 lab=XB}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l52 lab=BMID}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l54 lab=VSS}
T {minimum: BMID would float in hold} 1460 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l55 lab=XB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l56 lab=BOT}
C {devices/lab_pin.sym} 20 830 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l58 lab=VSS}
T {3 um: BOT falls with NGATE, so TOP follows
and MB2 never sees TOP over NGATE} -40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 800 0 0 {name=MB5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 800 0 0 {name=l59 lab=NGATE}
C {devices/lab_pin.sym} 270 770 0 1 {name=l60 lab=PBOOT}
C {devices/lab_pin.sym} 270 830 0 1 {name=l61 lab=BOT}
C {devices/lab_pin.sym} 270 800 0 1 {name=l62 lab=VSS}
T {minimum: holds PBOOT on BOT} 210 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MB6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 800 0 0 {name=l63 lab=TRKV}
C {devices/lab_pin.sym} 520 770 0 1 {name=l64 lab=VB}
C {devices/lab_pin.sym} 520 830 0 1 {name=l65 lab=PBOOT}
C {devices/lab_pin.sym} 520 800 0 1 {name=l66 lab=VB}
T {minimum: turns MB3 off in hold} 460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 800 0 0 {name=MB7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 800 0 0 {name=l67 lab=TRKV}
C {devices/lab_pin.sym} 770 770 0 1 {name=l68 lab=PBOOT}
C {devices/lab_pin.sym} 770 830 0 1 {name=l69 lab=BOT}
C {devices/lab_pin.sym} 770 800 0 1 {name=l70 lab=VSS}
T {minimum: starts MB3 before NGATE rises} 710 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MB8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l71 lab=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l72 lab=NGATE}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l73 lab=NCAS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l74 lab=VSS}
T {thick oxide: NGATE to NCAS reaches 2.6 V.
Gate on X, off in track: NGATE sagged with it on VB} 960 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 800 0 0 {name=MB9 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 800 0 0 {name=l75 lab=X}
C {devices/lab_pin.sym} 1270 770 0 1 {name=l76 lab=NCAS}
C {devices/lab_pin.sym} 1270 830 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1270 800 0 1 {name=l78 lab=VSS}
T {NMOS turn-off edge, matched to MIP} 1210 860 0 0 0.2 0.2 {}

T {local gates} -20 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MXP W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l79 lab=TRKV}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l80 lab=VB}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l81 lab=X}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l82 lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MXN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l83 lab=TRKV}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l84 lab=X}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l86 lab=VSS}
T {3 um: X drives MB8 and MB9, so NGATE falls
as fast as with MB8 on VB} -40 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1100 0 0 {name=MYP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 1100 0 0 {name=l87 lab=TRKV}
C {devices/lab_pin.sym} 270 1070 0 1 {name=l88 lab=VB}
C {devices/lab_pin.sym} 270 1130 0 1 {name=l89 lab=XB}
C {devices/lab_pin.sym} 270 1100 0 1 {name=l90 lab=VB}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=MYP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l91 lab=UP}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l92 lab=VB}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l93 lab=XB}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l94 lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 250 1250 0 0 {name=MYN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 1250 0 0 {name=l95 lab=UP}
C {devices/lab_pin.sym} 270 1220 0 1 {name=l96 lab=XB}
C {devices/lab_pin.sym} 270 1280 0 1 {name=l97 lab=YM}
C {devices/lab_pin.sym} 270 1250 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=MYN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l99 lab=TRKV}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l100 lab=YM}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l102 lab=VSS}
T {XB = NAND(TRKV, UP): BOT stays grounded at the start
of track until NGATE has risen, and is grounded one
gate after TRK falls} 210 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l103 lab=TRKV}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l104 lab=VB}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l105 lab=PGATE}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l106 lab=VB}
T {PMOS turn-off edge, on VB like X} 760 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l107 lab=TRKV}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l108 lab=PGATE}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l110 lab=VSS}
T {turns MP on at the start of track} 760 1310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MSN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l123 lab=NGATE}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l124 lab=SN}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l126 lab=VSS}
T {thick oxide: its gate sees NGATE. Trips near
1 V, well under the 1.6 V that NGATE first reaches} -40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1500 0 0 {name=MSP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l127 lab=TRKV}
C {devices/lab_pin.sym} 270 1470 0 1 {name=l128 lab=VB}
C {devices/lab_pin.sym} 270 1530 0 1 {name=l129 lab=SN}
C {devices/lab_pin.sym} 270 1500 0 1 {name=l130 lab=VB}
T {minimum: SN is held only in hold, so the
sense draws no current in track} 210 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=MUP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l131 lab=SN}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l132 lab=VB}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l133 lab=UP}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l134 lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 500 1650 0 0 {name=MUN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1650 0 0 {name=l135 lab=SN}
C {devices/lab_pin.sym} 520 1620 0 1 {name=l136 lab=UP}
C {devices/lab_pin.sym} 520 1680 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l138 lab=VSS}
T {UP: NGATE is up} 460 1710 0 0 0.2 0.2 {}

T {level shift of TRK to VB} -20 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l150 lab=TRK}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l151 lab=HLDV}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 2000 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 2000 0 0 {name=l154 lab=TRKB}
C {devices/lab_pin.sym} 270 1970 0 1 {name=l155 lab=TRKV}
C {devices/lab_pin.sym} 270 2030 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 270 2000 0 1 {name=l157 lab=VSS}
T {twice MLP1 and MLP2 in W: they win
at DVDD 1.62 V against VB 1.92 V} -40 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2000 0 0 {name=MLP1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l158 lab=TRKV}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l159 lab=VB}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l160 lab=HLDV}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l161 lab=VB}
C {sky130_fd_pr/pfet_01v8.sym} 750 2000 0 0 {name=MLP2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 2000 0 0 {name=l162 lab=HLDV}
C {devices/lab_pin.sym} 770 1970 0 1 {name=l163 lab=VB}
C {devices/lab_pin.sym} 770 2030 0 1 {name=l164 lab=TRKV}
C {devices/lab_pin.sym} 770 2000 0 1 {name=l165 lab=VB}
T {minimum: cross-coupled on VB, so the local
gates see no DVDD and VB PMOS stay off in track} 460 2060 0 0 0.2 0.2 {}
T {compensation charge} -20 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MC W=10.64 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l166 lab=HOLD}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l167 lab=CY}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l168 lab=CY}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l169 lab=VSS}
T {gate on HOLD, never inverted: CY rises from VIN
to VB after both switches are off, so the overlap
charge follows the oxide, not the MIM corner.
W set with MN on the extracted core} -40 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 2300 0 0 {name=MCV W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 2300 0 0 {name=l170 lab=NGATE}
C {devices/lab_pin.sym} 270 2270 0 1 {name=l171 lab=CY}
C {devices/lab_pin.sym} 270 2330 0 1 {name=l172 lab=VIN}
C {devices/lab_pin.sym} 270 2300 0 1 {name=l173 lab=VSS}
T {minimum: CY on VIN in track} 210 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2300 0 0 {name=MCP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2300 0 0 {name=l174 lab=TRKV}
C {devices/lab_pin.sym} 520 2270 0 1 {name=l175 lab=VB}
C {devices/lab_pin.sym} 520 2330 0 1 {name=l176 lab=CYM}
C {devices/lab_pin.sym} 520 2300 0 1 {name=l177 lab=VB}
C {sky130_fd_pr/pfet_01v8.sym} 750 2300 0 0 {name=MCP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 2300 0 0 {name=l178 lab=UP}
C {devices/lab_pin.sym} 770 2270 0 1 {name=l179 lab=CYM}
C {devices/lab_pin.sym} 770 2330 0 1 {name=l180 lab=CY}
C {devices/lab_pin.sym} 770 2300 0 1 {name=l181 lab=VB}
T {series: CY goes to VB only in hold
once UP says NGATE is down, and lets go
at the track edge before NGATE rises} 460 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2300 0 0 {name=MB11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2300 0 0 {name=l182 lab=X}
C {devices/lab_pin.sym} 1020 2270 0 1 {name=l183 lab=VB}
C {devices/lab_pin.sym} 1020 2330 0 1 {name=l184 lab=NCAS}
C {devices/lab_pin.sym} 1020 2300 0 1 {name=l185 lab=VB}
T {minimum: NCAS on VB in track, so MB8
leaks nothing off NGATE} 960 2360 0 0 0.2 0.2 {}
T {level shifter state without DVDD} 1200 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 2000 0 0 {name=MDP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1230 2000 0 0 {name=l200 lab=DVDD}
C {devices/lab_pin.sym} 1270 1970 0 1 {name=l201 lab=VB}
C {devices/lab_pin.sym} 1270 2030 0 1 {name=l202 lab=DLOW}
C {devices/lab_pin.sym} 1270 2000 0 1 {name=l203 lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l204 lab=DVDD}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l205 lab=DLOW}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2000 0 0 {name=MLK W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1730 2000 0 0 {name=l208 lab=DLOW}
C {devices/lab_pin.sym} 1770 1970 0 1 {name=l209 lab=TRKV}
C {devices/lab_pin.sym} 1770 2030 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 1770 2000 0 1 {name=l211 lab=VSS}
T {with DVDD absent both inputs are low and the shifter
rests half way, so every VB gate draws current. DLOW
then pulls TRKV down, which latches the hold state.
L 1 um: MDP leaks little with VB 0.3 V over DVDD} 1210 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MSK W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l220 lab=UP}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l221 lab=VB}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l222 lab=SN}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l223 lab=VB}
T {keeper, L 1 um so MSN still wins: SN floats at the
track edge, and NGATE rising through MSN lifted it
0.23 V over VB} 960 1560 0 0 0.2 0.2 {}
