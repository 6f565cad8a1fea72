model_macro: held value of the whole macro at five levels for the model
* ----------------------------------------------------------------------------
* model_macro.sp: transistor reference deck, filled by model.tcl
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include $ROOT/benches/macro.inc

* stimulus
vvin    vin_src    0 pwl(
@VIN@
+ )
vsample sample_src 0 pwl(
@SAMPLE@
+ )
vseq    seq_track_src 0 0
vmode   test_mode_src 0 0

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(sample) v(vin) v(vout)
tran 0.1n @STOP@ 0 5n
wrdata @RECORD@ v(sample) v(vin) v(vout)
rusage totaltime
.endc

.end
