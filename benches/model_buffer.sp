model_buffer: buffer gain, offset, slew and bandwidth for the model
* ----------------------------------------------------------------------------
* model_buffer.sp: buffer block deck, filled by model.tcl
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* supplies
vdvdd dvdd 0 {vdd}
vavdd avdd 0 {avdd}

* input, standing for the held sample on CH
vinp inp 0 pwl(
@INPUT@
+ )

* buffer with its loads: SAR array, wire and the open test mux
xbias   ibias avdd 0                  bias
xbuffer inp vout vout ibias avdd 0    buffer_ota
xmux    vout atest test_mode dvdd avdd 0 test_mux
rmode   test_mode 0 500
cload   vout  0 2p
cw_vout vout  0 15f
cpad    atest 0 1p
ctester atest 0 10p
rtester atest 0 10meg

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(inp) v(vout)
tran 0.1n @STOP@ 0 2n
wrdata @RECORD@ v(inp) v(vout)
rusage totaltime
.endc

.end
