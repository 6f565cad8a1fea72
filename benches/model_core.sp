model_core: switch core and driver for the model's pedestal, tracking and droop
* ----------------------------------------------------------------------------
* model_core.sp: core block deck, filled by model.tcl
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* supplies
vdvdd dvdd 0 {vdd}
vavdd avdd 0 {avdd}

* source impedances
vvin    vin_src    0 pwl(
@VIN@
+ )
vsample sample_src 0 pwl(
@SAMPLE@
+ )
rvin    vin_src    vin       100
rsample sample_src sample    500
rseq    seq_track  0         500
rmode   test_mode  0         500

* driver, core and boost as in the top level, with the buffer as HOLD's load
xdriver sample seq_track test_mode trk trkb dvdd 0 gate_driver
xcore   vin hold trk trkb dvdd vb 0           hold_core
xboost  vb avdd 0                             boost_ref
xbuffer hold vout vout ibias avdd 0           buffer_ota
xbias   ibias avdd 0                          bias
cload   vout 0 2p

* wire loads of the top level
cw_vin   vin   0 20f
cw_hold  hold  0 8f
cw_trk   trk   0 6f
cw_trkb  trkb  0 6f
cw_ibias ibias 0 5f
cw_vb    vb    0 5f
cw_vout  vout  0 15f

* Tight tolerances because the pedestal is read to tens of microvolts
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(sample) v(vin) v(hold)
tran 0.1n @STOP@ 0 5n
wrdata @RECORD@ v(sample) v(vin) v(hold)
rusage totaltime
.endc

.end
