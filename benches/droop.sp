droop: held output change over 20 us at three DC input levels
* ----------------------------------------------------------------------------
* droop.sp: droop of the held sample at 0.5, 0.9 and 1.3 V
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
* Three clocks track the level, then SAMPLE stays low. The sample is read at
* the third hold edge + 150 ns and again 20 us later. The input then moves by
* 200 mV, inside the same hold, to prove that the switch is open.
.param level  = 0.9
.param tfirst = 100n
.param tedge  = {tfirst + 2*500n + 250.1n}
.param tmove  = {tedge + 20.2u}
.csparam vhalf = {vdd/2}

* stimulus
vsample sample_src 0 pulse(0 {vdd} {tfirst} 200p 200p 249.8n 500n 3)
vvin    vin_src    0 pwl(0 {level} {tmove} {level} {tmove + 5n} {level - 0.2})
vseq    seq_track_src 0 0
vmode   test_mode_src 0 0

* Tight tolerances: the droop row is 1 mV
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
save v(vout) v(vin) v(sample)
let droop = vector(3)
let holds = 0
let index = 0
foreach level 0.5 0.9 1.3
  alterparam level = $level
  reset
  tran 1n 21.8u

  let tedge = 1e9
  let vheld = 1e9
  let vlate = -1e9
  meas tran tedge when v(sample)=$&vhalf fall=3
  let theld = tedge + 150n
  let tlate = theld + 20u
  let tend = tlate + 250n
  meas tran vheld find v(vout) at=$&theld
  meas tran vlate find v(vout) at=$&tlate
  let droop[index] = (vlate - vheld)*1000

  * hold check after the late reading
  let vinmin = 1e9
  let vinmax = -1e9
  let voutmin = -1e9
  let voutmax = 1e9
  meas tran vinmin min v(vin) from=$&tlate to=$&tend
  meas tran vinmax max v(vin) from=$&tlate to=$&tend
  meas tran voutmin min v(vout) from=$&tlate to=$&tend
  meas tran voutmax max v(vout) from=$&tlate to=$&tend
  if (vinmax - vinmin) ge 0.1 and (voutmax - voutmin) lt 1m
    let holds = holds + 1
  else
    echo "no hold at $level V"
  end
  let index = index + 1
end

* figures only when every level held
if holds eq 3
  let index = 0
  repeat 3
    let signed = droop[index]
    let magnitude = abs(signed)
    echo "droop_mv = $&magnitude"
    echo "droop_signed_mv = $&signed"
    let index = index + 1
  end
end
.endc

.end
