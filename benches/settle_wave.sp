settle_wave: buffer output after a rising 0.8 V step, written for a plot
* ----------------------------------------------------------------------------
* settle_wave.sp: VOUT waveform of the rising full-span step
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
* The rising step of the settle bench alone: three clocks track 0.5 V, the
* input steps to 1.3 V at the start of the fourth track phase, and SAMPLE then
* stays low for 2.25 us. The final value is read 2 us after the hold edge, and
* the input moves by 200 mV after it to prove that the switch is open.
.param tfirst = 100n
.param tstep  = {tfirst + 3*500n}
.param tedge  = {tstep + 250.1n}
.param tmove  = {tedge + 2.05u}
.param tstop  = {tedge + 2.25u}
.csparam vhalf = {vdd/2}
.csparam tstop = {tstop}

* stimulus
vsample sample_src 0 pwl(0 0 {tfirst} 0 {tfirst + 200p} {vdd}
+ {tfirst + 250n} {vdd} {tfirst + 250.2n} 0 {tfirst + 500n} 0 {tfirst + 500.2n} {vdd}
+ {tfirst + 750n} {vdd} {tfirst + 750.2n} 0 {tfirst + 1000n} 0 {tfirst + 1000.2n} {vdd}
+ {tfirst + 1250n} {vdd} {tfirst + 1250.2n} 0 {tstep} 0 {tstep + 200p} {vdd}
+ {tedge - 0.1n} {vdd} {tedge + 0.1n} 0)
vvin    vin_src    0 pwl(0 0.5 {tstep} 0.5 {tstep + 1n} 1.3 {tmove} 1.3 {tmove + 5n} 1.1)
vseq    seq_track_src 0 0
vmode   test_mode_src 0 0

* the settle bench's tolerances and time step, so that both read the same wave
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vout) v(vin) v(sample)
tran 1n $&tstop
wrdata settle_wave.txt v(vout) v(vin) v(sample)

* readings at the 4th falling SAMPLE edge
let tedge = 1e9
let vread = 1e9
let vfinal = -1e9
meas tran tedge when v(sample)=$&vhalf fall=4
let tread = tedge + 150n
let tfinal = tedge + 2u
let tend = tedge + 2.2u
meas tran vread find v(vout) at=$&tread
meas tran vfinal find v(vout) at=$&tfinal
let signed = (vread - vfinal)*1000
let magnitude = abs(signed)
let edge_us = tedge*1e6

* hold check after the final reading
let vinmin = 1e9
let vinmax = -1e9
let voutmin = -1e9
let voutmax = 1e9
meas tran vinmin min v(vin) from=$&tfinal to=$&tend
meas tran vinmax max v(vin) from=$&tfinal to=$&tend
meas tran voutmin min v(vout) from=$&tfinal to=$&tend
meas tran voutmax max v(vout) from=$&tfinal to=$&tend

* figures only when the step held
if (vinmax - vinmin) ge 0.1 and (voutmax - voutmin) lt 1m
  echo "hold_edge_us = $&edge_us"
  echo "final_v = $&vfinal"
  echo "error_signed_mv = $&signed"
  echo "error_mv = $&magnitude"
else
  echo "no figures: the step did not hold"
end
.endc

.end
