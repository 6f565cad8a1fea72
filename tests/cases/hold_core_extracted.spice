* ----------------------------------------------------------------------------
* hold_core_extracted.spice: extracted-style core for the sizing tests
* ----------------------------------------------------------------------------

.subckt hold_core VIN HOLD TRK TRKB DVDD VB VSS
X0 VIN ngate HOLD VSS sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.725 as=0.39 ps=2.725 w=2.3 l=0.15
X1 top ngate VB top sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 HOLD VSS VIN VSS sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.725 as=0 ps=0 w=2.3 l=0.15
X3 HOLD ngate
+ VIN VSS sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.725 as=0.39 ps=2.725 w=2.3 l=0.15
X4 bmid ngate bot VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 HOLD pgate VIN DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X6 VIN pgate HOLD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X7 VIN DVDD HOLD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0 ps=0 w=1.5 l=0.15
X8 HOLD VSS sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4
X9 cy HOLD cy VSS sky130_fd_pr__nfet_01v8 ad=0.4306 pd=3.55 as=0.8613 ps=7.1 w=2.97 l=0.15
X10 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 cy HOLD cy VSS sky130_fd_pr__nfet_01v8 ad=0.4306 pd=3.55 as=0.4306 ps=3.55 w=2.97 l=0.15
X12 cy HOLD cy VSS sky130_fd_pr__nfet_01v8 ad=0.4306 pd=3.55 as=0.4306 ps=3.55 w=2.97 l=0.15
X13 cy HOLD
+ cy VSS sky130_fd_pr__nfet_01v8 ad=0.8613 pd=7.1 as=0.4306 ps=3.55 w=2.97 l=0.15
X14 cy ngate VIN VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 HOLD VSS 8.68e-14
C1 HOLD ngate 1.37e-16
C2 HOLD cy 2.1e-16
C3 ngate VSS 3.1e-15
.ends

* rail for parsing only, never simulated
.subckt boost_ref VB AVDD VSS
R0 AVDD VB 100k
R1 VB VSS 120k
.ends
