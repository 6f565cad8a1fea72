prodtest at @LEVEL@ V: tester procedure and normal-mode reference
* ----------------------------------------------------------------------------
* prodtest.sp: tester deck template, filled by prodtest.tcl
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include $ROOT/benches/macro.inc

* tester: input, SAMPLE and TEST_EN
vvin    vin_src    0 pwl(
@VIN@
+ )
vsample sample_src 0 pwl(
@SAMPLE@
+ )
vtesten test_en    0 pwl(0 0 @TEST_EN@ 0 @TEST_EN_UP@ {vdd})

* sequencer RTL in Icarus
* The input bridge delay stands for the clock-to-output time of the flops.
.model seq_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.3n fall_delay=0.3n)
.model seq_rtl d_cosim delay=0.1n simulation="ivlng" sim_args=["@VVP@"]
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
abits  [test_en sample] [test_en_d sample_d] seq_in
aseq   [test_en_d sample_d] [test_mode_d seq_track_d] seq_rtl
alevel [test_mode_d seq_track_d] [test_mode_src seq_track_src] seq_out

* Tight tolerances because the pedestal is read to tens of microvolts
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(sample) v(test_en) v(vin) v(vout) v(atest)
* A 20 ns step limit stopped at the test hold edge at slow_cold with the
* timestep too small; 5 ns passes it.
tran 0.1n @STOP@ 0 5n
wrdata @RECORD@ v(sample) v(test_en) v(vin) v(vout) v(atest)
rusage totaltime
.endc

.end
