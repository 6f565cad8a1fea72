sampling: 64 coherent samples of a 0.8 Vpp sine through the whole macro
* ----------------------------------------------------------------------------
* sampling.sp: spectrum and power at 2 MS/s
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
* 23 periods of 718.75 kHz in 64 samples at 2 MS/s. Eight clocks settle the
* macro, then samples are read at 150 ns after each of the next 64 hold edges.
.param tcycle   = 500n
.param tfirst   = 100n
.param clocks   = 72
.param fin      = 718.75k
.param tlast    = {tfirst + clocks*tcycle}
.csparam vhalf  = {vdd/2}
.csparam tfirst = {tfirst}
.csparam tlast  = {tlast}

* stimulus
* SAMPLE stops after the last clock, so the last hold lasts 1 us and the sine
* moves by far more than 100 mV after the last reading.
vsample sample_src 0 pulse(0 {vdd} {tfirst} 200p 200p 249.8n {tcycle} {clocks})
vvin    vin_src    0 sin(0.9 0.4 {fin} 0 0 0)
vseq    seq_track_src 0 0
vmode   test_mode_src 0 0

* Tight tolerances because the spectrum is read to -70 dBc of 0.4 V
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
save v(vout) v(vin) v(sample) i(vdvdd) i(vavdd) v(dvdd) v(xdut.hold) v(xdut.trk)
+ v(xdut.trkb) v(xdut.vb) v(xdut.xcore.ngate) v(xdut.xcore.pgate) v(xdut.xcore.top)
+ v(xdut.xcore.bot) v(xdut.xcore.bmid) v(xdut.xcore.pboot) v(xdut.xcore.ncas)
+ v(xdut.xcore.x) v(xdut.xcore.xb) v(xdut.xcore.ym) v(xdut.xcore.sn) v(xdut.xcore.up)
+ v(xdut.xcore.trkv) v(xdut.xcore.hldv) v(xdut.xcore.cy) v(xdut.xcore.cym)
+ v(xdut.xcore.dlow)
let tstop = tlast + 1.1u
tran 1n $&tstop

* samples
let held = vector(64)
let index = 0
foreach fall 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72
  let tedge = 1e9
  let vread = 1e9
  meas tran tedge when v(sample)=$&vhalf fall=$fall
  let tread = tedge + 150n
  meas tran vread find v(vout) at=$&tread
  let held[index] = vread
  let index = index + 1
end

* hold check over the last, long hold
let tfrom = tread
let tto = tread + 850n
let vinmin = 1e9
let vinmax = -1e9
let voutmin = -1e9
let voutmax = 1e9
meas tran vinmin min v(vin) from=$&tfrom to=$&tto
meas tran vinmax max v(vin) from=$&tfrom to=$&tto
meas tran voutmin min v(vout) from=$&tfrom to=$&tto
meas tran voutmax max v(vout) from=$&tfrom to=$&tto

* power over the 64 sampled cycles
let tstart = tfirst + 8*500n
let idvdd = 1e9
let iavdd = 1e9
meas tran idvdd avg i(vdvdd) from=$&tstart to=$&tlast
meas tran iavdd avg i(vavdd) from=$&tstart to=$&tlast
let power = -(idvdd*@vdvdd[dc] + iavdd*@vavdd[dc])*1000

* record for the spectrum
echo "# hold_input $&vinmin $&vinmax" > samples.txt
echo "# hold_output $&voutmin $&voutmax" >> samples.txt
let index = 0
repeat 64
  let value = held[index]
  print value >> samples.txt
  let index = index + 1
end
let held_ok = (vinmax - vinmin) ge 0.1 and (voutmax - voutmin) lt 1m
.endc

.include benches/core_stress.inc

.control
if held_ok
  echo "power_mw = $&power"
  echo "core_stress_v = $&stress_worst"
  echo "core_stress_hv_v = $&hv"
else
  echo "no hold after the last sample: no figures"
end
.endc

.end
