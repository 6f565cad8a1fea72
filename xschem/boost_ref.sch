v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
boost_ref.sch: current-mode bandgap for the boost rail VB
------------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=VB}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=AVDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=VSS}
T {VREF = 2 RREF (VBE/R1 + dVBE/R0), and VB follows it through a unity-gain buffer.
About 30 uA from AVDD at typical} -300 -340 0 0 0.2 0.2 {}

T {mirror} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPD W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MPD_s lab=AVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MPD_g lab=PG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MPD_d lab=PG}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MPD_b lab=AVDD}
T {unit finger at 1 uA, the diode load of MNG. L 4 um for mirror accuracy} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MP1 W=12 L=4 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_MP1_s lab=AVDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=l_MP1_g lab=PG}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_MP1_d lab=A}
C {devices/lab_pin.sym} 20 160 0 1 {name=l_MP1_b lab=AVDD}
T {3 fingers: 3 uA into A} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MP2 W=12 L=4 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MP2_s lab=AVDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l_MP2_g lab=PG}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_MP2_d lab=B}
C {devices/lab_pin.sym} 20 320 0 1 {name=l_MP2_b lab=AVDD}
T {matches MP1} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=MPO W=24 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_MPO_s lab=AVDD}
C {devices/lab_pin.sym} -20 480 0 0 {name=l_MPO_g lab=PG}
C {devices/lab_pin.sym} 20 510 0 1 {name=l_MPO_d lab=VREF}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_MPO_b lab=AVDD}
T {6 fingers: 6 uA into RREF} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 640 0 0 {name=MPT W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l_MPT_s lab=AVDD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l_MPT_g lab=PG}
C {devices/lab_pin.sym} 20 670 0 1 {name=l_MPT_d lab=TAIL}
C {devices/lab_pin.sym} 20 640 0 1 {name=l_MPT_b lab=AVDD}
T {unit finger: 1 uA tail, equal to MNG} 60 620 0 0 0.2 0.2 {}

T {core} 400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=QA model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_QA_e lab=A}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_QA_b lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_QA_c lab=VSS}
T {one 3.4 um unit, the centre of a 3 x 3 array} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 160 0 0 {name=QB model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l_QB_e lab=E2}
C {devices/lab_pin.sym} 380 160 0 0 {name=l_QB_b lab=VSS}
C {devices/lab_pin.sym} 420 190 0 1 {name=l_QB_c lab=VSS}
T {the eight outer units: dVBE = (kT/q) ln 8} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=R0 W=1 L=122 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 290 0 1 {name=l_R0_p lab=B}
C {devices/lab_pin.sym} 400 350 0 1 {name=l_R0_m lab=E2}
C {devices/lab_pin.sym} 380 320 0 0 {name=l_R0_b lab=VSS}
T {about 40 kohm for 1.3 uA of PTAT current. R1/R0 sets the slope} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=R1A W=1 L=1250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 450 0 1 {name=l_R1A_p lab=A}
C {devices/lab_pin.sym} 400 510 0 1 {name=l_R1A_m lab=VSS}
C {devices/lab_pin.sym} 380 480 0 0 {name=l_R1A_b lab=VSS}
T {about 400 kohm: 1.7 uA of VBE current} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 640 0 0 {name=R1B W=1 L=1250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 610 0 1 {name=l_R1B_p lab=B}
C {devices/lab_pin.sym} 400 670 0 1 {name=l_R1B_m lab=VSS}
C {devices/lab_pin.sym} 380 640 0 0 {name=l_R1B_b lab=VSS}
T {matches R1A} 460 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=RREFA W=1 L=231 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 1 {name=l_RREFA_p lab=VREF}
C {devices/lab_pin.sym} 400 830 0 1 {name=l_RREFA_m lab=VT}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_RREFA_b lab=VSS}
T {with RREFB about 300 kohm: VB at 1.80 V under the core at typical.
Same width as R0 and R1, so VREF rests on ratios. 925 um in all,
1 um short of one piece, for the second head} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 960 0 0 {name=RREFB W=1 L=694 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 930 0 1 {name=l_RREFB_p lab=VT}
C {devices/lab_pin.sym} 400 990 0 1 {name=l_RREFB_m lab=VSS}
C {devices/lab_pin.sym} 380 960 0 0 {name=l_RREFB_b lab=VSS}
T {tap VT at 0.75 VREF for the start-up sense MS3} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1120 0 0 {name=CREF model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1090 0 1 {name=l_CREF_top lab=VREF}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l_CREF_bot lab=VSS}
T {3.4 pF: 1 us with RREF, so VREF rises without the start-up peak} 460 1110 0 0 0.2 0.2 {}

T {amplifier} 800 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPA W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_MPA_s lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_MPA_g lab=A}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_MPA_d lab=D1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_MPA_b lab=AVDD}
T {PMOS pair, because the inputs sit at VBE (0.45 to 0.9 V). Weak inversion at 0.5 uA} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 160 0 0 {name=MPB W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l_MPB_s lab=TAIL}
C {devices/lab_pin.sym} 780 160 0 0 {name=l_MPB_g lab=B}
C {devices/lab_pin.sym} 820 190 0 1 {name=l_MPB_d lab=O1}
C {devices/lab_pin.sym} 820 160 0 1 {name=l_MPB_b lab=AVDD}
T {matches MPA} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 320 0 0 {name=MNA W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 1 {name=l_MNA_d lab=D1}
C {devices/lab_pin.sym} 780 320 0 0 {name=l_MNA_g lab=D1}
C {devices/lab_pin.sym} 820 350 0 1 {name=l_MNA_s lab=VSS}
C {devices/lab_pin.sym} 820 320 0 1 {name=l_MNA_b lab=VSS}
T {mirror load, L 4 um for gain} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=MNB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l_MNB_d lab=O1}
C {devices/lab_pin.sym} 780 480 0 0 {name=l_MNB_g lab=D1}
C {devices/lab_pin.sym} 820 510 0 1 {name=l_MNB_s lab=VSS}
C {devices/lab_pin.sym} 820 480 0 1 {name=l_MNB_b lab=VSS}
T {matches MNA} 860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 640 0 0 {name=MNG W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 1 {name=l_MNG_d lab=PG}
C {devices/lab_pin.sym} 780 640 0 0 {name=l_MNG_g lab=O1}
C {devices/lab_pin.sym} 820 670 0 1 {name=l_MNG_s lab=VSS}
C {devices/lab_pin.sym} 820 640 0 1 {name=l_MNG_b lab=VSS}
T {twice MNA at twice its current: O1 sits at D1,
so the pair has no systematic offset} 860 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CC model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l_CC_top lab=O1}
C {devices/lab_pin.sym} 800 830 0 1 {name=l_CC_bot lab=VSS}
T {2.9 pF: dominant pole, 0.3 to 0.9 MHz crossover and
over 70 degrees against the PG pole} 860 780 0 0 0.2 0.2 {}

T {start-up} 1200 -100 0 0 0.3 0.3 {}
T {VREF is sensed all the time, so a core that stops restarts with AVDD up.
MS6 lifts O1 through the clamp MS7, which holds MNG to half the kick
current. Both let go once VREF passes 1.21 to 1.34 V over the corners.
The release must sit above the VREF at which the PNPs conduct, about
1.1 V at -40 C. Below it the core can rest at 40 % current with all of it
in R1A and R1B, where A and B move together and the amplifier sees
only its offset.} 1200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 240 0 0 {name=MS2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l_MS2_s lab=AVDD}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l_MS2_g lab=VREF}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l_MS2_d lab=KICK}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l_MS2_b lab=AVDD}
T {L 20 um, gate on VREF: 0.1 to 0.6 uA at the release, fading
to 0.3 uA or less at 1.8 V, so MS3 holds KICK low with little current} 1260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MS3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_MS3_d lab=KICK}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_MS3_g lab=VT}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_MS3_s lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_MS3_b lab=VSS}
T {on the tap and weak, so it needs about 0.95 V on VT to outrun MS2.
Near weak inversion, so the spread of MS2 current moves the release little} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 560 0 0 {name=MS4 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l_MS4_s lab=AVDD}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l_MS4_g lab=KICK}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l_MS4_d lab=KICKB}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l_MS4_b lab=AVDD}
T {weak inverter PMOS: it only holds the gate of MS6 and the source of MS7 at AVDD} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 720 0 0 {name=MS5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l_MS5_d lab=KICKB}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l_MS5_g lab=KICK}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l_MS5_s lab=VSS}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l_MS5_b lab=VSS}
T {sinks the kick current with KICKB near 0 V} 1260 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 880 0 0 {name=MS6 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l_MS6_s lab=AVDD}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l_MS6_g lab=KICKB}
C {devices/lab_pin.sym} 1220 910 0 1 {name=l_MS6_d lab=O1}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l_MS6_b lab=AVDD}
T {L 10 um: 2.7 to 3.5 uA. Full gate drive keeps
the spread over the corners small} 1260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1040 0 0 {name=MS7 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l_MS7_d lab=O1}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l_MS7_g lab=O1}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l_MS7_s lab=KICKB}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l_MS7_b lab=VSS}
T {twice MNG, so MNG carries about half the kick and O1
cannot run past its level. Its source on KICKB turns it off with MS6} 1260 1020 0 0 0.2 0.2 {}

T {buffer} 1600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPN W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_MPN_s lab=AVDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MPN_g lab=PG}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_MPN_d lab=NB}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l_MPN_b lab=AVDD}
T {unit finger: 1 uA for the buffer bias} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 160 0 0 {name=MND W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l_MND_d lab=NB}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l_MND_g lab=NB}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l_MND_s lab=VSS}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l_MND_b lab=VSS}
T {diode at 1 uA, the same unit as MNA} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 320 0 0 {name=MNT W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l_MNT_d lab=BT}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l_MNT_g lab=NB}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l_MNT_s lab=VSS}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l_MNT_b lab=VSS}
T {mult 2 of MND: 2 uA tail} 1660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 480 0 0 {name=MNI W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l_MNI_d lab=GR}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l_MNI_g lab=VREF}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l_MNI_s lab=BT}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l_MNI_b lab=VSS}
T {NMOS pair, because the inputs sit at 1.8 V. Weak inversion at 1 uA} 1660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 640 0 0 {name=MNV W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l_MNV_d lab=GM}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l_MNV_g lab=VB}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l_MNV_s lab=BT}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l_MNV_b lab=VSS}
T {matches MNI} 1660 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=MPL W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l_MPL_s lab=AVDD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l_MPL_g lab=GR}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l_MPL_d lab=GR}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l_MPL_b lab=AVDD}
T {diode load; L 4 um so MPP copies it closely at any AVDD} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 960 0 0 {name=MPM W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l_MPM_s lab=AVDD}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l_MPM_g lab=GM}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l_MPM_d lab=GM}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l_MPM_b lab=AVDD}
T {matches MPL, so both drains of the pair sit alike} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1120 0 0 {name=MPP W=4 L=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1090 0 1 {name=l_MPP_s lab=AVDD}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l_MPP_g lab=GR}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l_MPP_d lab=VB}
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l_MPP_b lab=AVDD}
T {mult 12 of MPL: 12 uA, which sets the output resistance near 10 kohm.
Copies, not fingers: this kit gives a multi-finger device
less current per finger than a single one} 1660 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1280 0 0 {name=MNQ W=2 L=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l_MNQ_d lab=VB}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l_MNQ_g lab=NB}
C {devices/lab_pin.sym} 1620 1310 0 1 {name=l_MNQ_s lab=VSS}
C {devices/lab_pin.sym} 1620 1280 0 1 {name=l_MNQ_b lab=VSS}
T {mult 12 of MND: sinks the 12 uA that MPP carries at balance,
from the same units, so the pair stays balanced} 1660 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1440 0 0 {name=CD model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1410 0 1 {name=l_CD_top lab=VB}
C {devices/lab_pin.sym} 1600 1470 0 1 {name=l_CD_bot lab=VSS}
T {10 pF: a 70 fC recharge moves VB by 7 mV. It is also the dominant pole of the buffer} 1660 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MDEC W=10 L=10 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l_MDEC_g lab=VB}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l_MDEC_d lab=VSS}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l_MDEC_s lab=VSS}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l_MDEC_b lab=VSS}
T {10 pF of gate under CD: the local gates of the core
draw about 0.4 pC from VB at each hold edge} 1660 1590 0 0 0.2 0.2 {}
