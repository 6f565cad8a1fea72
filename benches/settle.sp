settle: buffer settling after full-span steps, and core terminal voltages
* ----------------------------------------------------------------------------
* settle.sp: 0.8 V steps at the start of track, rising then falling
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
* Three clocks track 0.5 V. The input steps to 1.3 V at the start of the
* fourth track phase and is read 150 ns after its hold edge. SAMPLE then
* stays low for 2.25 us, the final value is read 2 us after the hold edge, and
* the input moves by 200 mV inside the same hold to prove that the switch is
* open. The same sequence then runs from 1.3 V down to 0.5 V.
.param tfirst = 100n
.param tstep1 = {tfirst + 3*500n}
.param tedge1 = {tstep1 + 250.1n}
.param tmove1 = {tedge1 + 2.05u}
.param tback  = {tedge1 + 2.25u}
.param tstep2 = {tback + 3*500n}
.param tedge2 = {tstep2 + 250.1n}
.param tmove2 = {tedge2 + 2.05u}
.param tstop  = {tedge2 + 2.25u}
.csparam vhalf = {vdd/2}
.csparam tstop = {tstop}

* stimulus
vsample sample_src 0 pwl(0 0 {tfirst} 0 {tfirst + 200p} {vdd}
+ {tfirst + 250n} {vdd} {tfirst + 250.2n} 0 {tfirst + 500n} 0 {tfirst + 500.2n} {vdd}
+ {tfirst + 750n} {vdd} {tfirst + 750.2n} 0 {tfirst + 1000n} 0 {tfirst + 1000.2n} {vdd}
+ {tfirst + 1250n} {vdd} {tfirst + 1250.2n} 0 {tstep1} 0 {tstep1 + 200p} {vdd}
+ {tedge1 - 0.1n} {vdd} {tedge1 + 0.1n} 0
+ {tback} 0 {tback + 200p} {vdd}
+ {tback + 250n} {vdd} {tback + 250.2n} 0 {tback + 500n} 0 {tback + 500.2n} {vdd}
+ {tback + 750n} {vdd} {tback + 750.2n} 0 {tback + 1000n} 0 {tback + 1000.2n} {vdd}
+ {tback + 1250n} {vdd} {tback + 1250.2n} 0 {tstep2} 0 {tstep2 + 200p} {vdd}
+ {tedge2 - 0.1n} {vdd} {tedge2 + 0.1n} 0)
vvin    vin_src    0 pwl(0 0.5 {tstep1} 0.5 {tstep1 + 1n} 1.3
+ {tmove1} 1.3 {tmove1 + 5n} 1.1 {tback} 1.1 {tback + 5n} 1.3
+ {tstep2} 1.3 {tstep2 + 1n} 0.5 {tmove2} 0.5 {tmove2 + 5n} 0.7)
vseq    seq_track_src 0 0
vmode   test_mode_src 0 0

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
save v(vout) v(vin) v(sample) v(dvdd) v(xdut.hold) v(xdut.trk) v(xdut.trkb) v(xdut.vb)
+ v(xdut.xcore.ngate) v(xdut.xcore.pgate) v(xdut.xcore.top) v(xdut.xcore.bot)
+ v(xdut.xcore.bmid) v(xdut.xcore.pboot) v(xdut.xcore.ncas) v(xdut.xcore.x)
+ v(xdut.xcore.xb) v(xdut.xcore.ym) v(xdut.xcore.sn) v(xdut.xcore.up) v(xdut.xcore.trkv)
+ v(xdut.xcore.hldv) v(xdut.xcore.cy) v(xdut.xcore.cym)
+ v(xdut.xcore.dlow)
tran 1n $&tstop

* readings: step edges are the 4th and 8th falling SAMPLE edges
let error = vector(2)
let kick = vector(2)
let holds = 0
let index = 0
foreach fall 4 8
  let tedge = 1e9
  let vread = 1e9
  let vfinal = -1e9
  meas tran tedge when v(sample)=$&vhalf fall=$fall
  let tread = tedge + 150n
  let tfinal = tedge + 2u
  let tend = tedge + 2.2u
  meas tran vread find v(vout) at=$&tread
  meas tran vfinal find v(vout) at=$&tfinal
  let error[index] = abs(vread - vfinal)*1000

  * input excursion around the hold edge, against the input 3 ns before it
  let tbefore = tedge - 3n
  let tafter = tedge + 3n
  let vinref = 1e9
  let vinlow = -1e9
  let vinhigh = 1e9
  meas tran vinref find v(vin) at=$&tbefore
  meas tran vinlow min v(vin) from=$&tbefore to=$&tafter
  meas tran vinhigh max v(vin) from=$&tbefore to=$&tafter
  let kick[index] = max(abs(vinlow - vinref), abs(vinhigh - vinref))*1000

  * hold check after the final reading
  let vinmin = 1e9
  let vinmax = -1e9
  let voutmin = -1e9
  let voutmax = 1e9
  meas tran vinmin min v(vin) from=$&tfinal to=$&tend
  meas tran vinmax max v(vin) from=$&tfinal to=$&tend
  meas tran voutmin min v(vout) from=$&tfinal to=$&tend
  meas tran voutmax max v(vout) from=$&tfinal to=$&tend
  if (vinmax - vinmin) ge 0.1 and (voutmax - voutmin) lt 1m
    let holds = holds + 1
  else
    echo "no hold after the step at falling edge $fall"
  end
  let index = index + 1
end

* turn-off order at the first step edge: NMOS when NGATE falls to 0.5 V over
* VIN, PMOS when PGATE rises to 0.5 V under VIN, positive when the NMOS is first
let tedge = 1e9
meas tran tedge when v(sample)=$&vhalf fall=4
let overdrive_n = v(xdut.xcore.ngate) - v(vin)
let overdrive_p = v(vin) - v(xdut.xcore.pgate)
let toff_n = 1e9
let toff_p = -1e9
meas tran toff_n when overdrive_n=0.5 fall=1 td=$&tedge
meas tran toff_p when overdrive_p=0.5 fall=1 td=$&tedge
let skew = (toff_p - toff_n)*1e12
.endc

.include benches/core_stress.inc

.control
* figures only when both steps held
if holds eq 2
  let index = 0
  repeat 2
    let value = error[index]
    echo "error_mv = $&value"
    let value = kick[index]
    echo "vin_kick_mv = $&value"
    let index = index + 1
  end
  echo "turnoff_skew_ps = $&skew"
  echo "core_stress_v = $&stress_worst"
  echo "core_stress_hv_v = $&hv"
  echo "bot_min_v = $&bot_low"
  echo "vb_over_top_v = $&top_gap"
else
  echo "no figures: a step did not hold"
end
.endc

.end
