long_track: hold step after a 100 us track against a normal hold
* ----------------------------------------------------------------------------
* long_track.sp: first hold after a long track, then a normal hold
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
.param tcycle = 500n
.param tfirst = 100n
.param tlong  = 100u
.param tstart = {tfirst + 4*tcycle}
.param tedge1 = {tstart + tlong}
.param tedge2 = {tedge1 + 6*tcycle}
.param tstop  = {tedge2 + 300n}
.csparam vhalf = {vdd/2}
.csparam tstop = {tstop}

* stimulus
* Four normal clocks, then SAMPLE stays high for 100 us. The first hold edge
* ends the long track, and six clocks later comes the normal hold. The input
* moves by 200 mV 170 ns into each of the two holds to prove that it held.
vsample sample_src 0 pwl(0 0 {tfirst} 0 {tfirst + 200p} {vdd}
+ {tfirst + 250n} {vdd} {tfirst + 250.2n} 0 {tfirst + 500n} 0 {tfirst + 500.2n} {vdd}
+ {tfirst + 750n} {vdd} {tfirst + 750.2n} 0 {tfirst + 1000n} 0 {tfirst + 1000.2n} {vdd}
+ {tfirst + 1250n} {vdd} {tfirst + 1250.2n} 0 {tfirst + 1500n} 0 {tfirst + 1500.2n} {vdd}
+ {tfirst + 1750n} {vdd} {tfirst + 1750.2n} 0 {tstart} 0 {tstart + 200p} {vdd}
+ {tedge1 - 0.1n} {vdd} {tedge1 + 0.1n} 0
+ {tedge1 + 250n} 0 {tedge1 + 250.2n} {vdd} {tedge1 + 500n} {vdd} {tedge1 + 500.2n} 0
+ {tedge1 + 750n} 0 {tedge1 + 750.2n} {vdd} {tedge1 + 1000n} {vdd} {tedge1 + 1000.2n} 0
+ {tedge1 + 1250n} 0 {tedge1 + 1250.2n} {vdd} {tedge1 + 1500n} {vdd} {tedge1 + 1500.2n} 0
+ {tedge1 + 1750n} 0 {tedge1 + 1750.2n} {vdd} {tedge1 + 2000n} {vdd} {tedge1 + 2000.2n} 0
+ {tedge1 + 2250n} 0 {tedge1 + 2250.2n} {vdd} {tedge1 + 2500n} {vdd} {tedge1 + 2500.2n} 0
+ {tedge1 + 2750n} 0 {tedge1 + 2750.2n} {vdd} {tedge2 - 0.1n} {vdd} {tedge2 + 0.1n} 0)
vvin vin_src 0 pwl(0 0.9 {tedge1 + 170n} 0.9 {tedge1 + 175n} 1.1 {tedge1 + 250n} 1.1
+ {tedge1 + 255n} 0.9 {tedge2 + 170n} 0.9 {tedge2 + 175n} 1.1)
vseq  seq_track_src 0 0
vmode test_mode_src 0 0

* Tolerances as in the pedestal bench. The long track is quiet, so the step
* is capped at 5 ns there; the source corners are breakpoints.
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
save v(vout) v(vin) v(sample)
tran 0.5n $&tstop 0 5n

* readings at the two hold edges
let signed = vector(2)
let offsets = vector(2)
let holds = 0
let index = 0
foreach fall 5 11
  let tedge = 1e9
  let vedge = 1e9
  let vread = -1e9
  let vlate = 1e9
  let vinread = 1e9
  let vinlate = 1e9
  let vinedge = -1e9
  meas tran tedge when v(sample)=$&vhalf fall=$fall
  let tread = tedge + 150n
  let tlate = tedge + 245n
  meas tran vedge find v(vout) at=$&tedge
  meas tran vread find v(vout) at=$&tread
  meas tran vlate find v(vout) at=$&tlate
  meas tran vinedge find v(vin) at=$&tedge
  meas tran vinread find v(vin) at=$&tread
  meas tran vinlate find v(vin) at=$&tlate
  let signed[index] = (vread - vedge)*1000
  let offsets[index] = vedge - vinedge

  * track and hold checks as in the pedestal bench
  let inmove = abs(vinlate - vinread)
  let outmove = abs(vlate - vread)
  let drift = abs(offsets[index] - offsets[0])
  let offset = abs(offsets[index])
  if drift lt 10m and offset lt 50m and inmove ge 0.1 and outmove lt 1m
    let holds = holds + 1
  else
    echo "no track and hold at falling edge $fall: output $&offset V from input, input moved $&inmove V, output moved $&outmove V"
  end
  let index = index + 1
end

* figures only when both holds held
if holds eq 2
  let first = signed[0]
  let normal = signed[1]
  let difference = abs(first - normal)
  echo "step_first_signed_mv = $&first"
  echo "step_normal_signed_mv = $&normal"
  echo "diff_mv = $&difference"
end
.endc

.end
