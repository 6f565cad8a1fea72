pedestal: hold step of the whole macro at five DC input levels
* ----------------------------------------------------------------------------
* pedestal.sp: hold step at 0.5, 0.7, 0.9, 1.1 and 1.3 V
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
.param tcycle = 500n
.param tfirst = 100n
.csparam vhalf = {vdd/2}

* stimulus
* Each level is held for two cycles and read at the second hold edge. The
* input then moves by 200 mV at hold edge + 170 ns, inside that hold, to prove
* that the switch is open. Three cycles a level gave the same steps to 1 uV
* at the five corners and in the worst mismatch sample.
vsample sample_src 0 pulse(0 {vdd} {tfirst} 200p 200p 249.8n {tcycle})
vvin vin_src 0 pwl(0 0.5 1.02u 0.5 1.025u 0.7 2.02u 0.7 2.025u 0.9
+ 3.02u 0.9 3.025u 1.1 4.02u 1.1 4.025u 1.3 5.02u 1.3 5.025u 1.1)
vseq  seq_track_src 0 0
vmode test_mode_src 0 0

* Tight tolerances because the step is a fraction of a millivolt on 0.9 V.
* A 0.1 ns time step gave the same step_0v9_mv to 0.1 uV at typical.
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
save v(vout) v(vin) v(sample)
tran 0.5n 5.1u

* readings at the second hold edge of each level
let level = vector(5)
let level[0] = 0.5
let level[1] = 0.7
let level[2] = 0.9
let level[3] = 1.1
let level[4] = 1.3
let signed = vector(5)
let offsets = vector(5)
let holds = 0
let index = 0
foreach fall 2 4 6 8 10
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
  meas tran vinread find v(vin) at=$&tread
  meas tran vinedge find v(vin) at=$&tedge
  meas tran vinlate find v(vin) at=$&tlate
  let signed[index] = (vread - vedge)*1000
  let offsets[index] = vedge - vinedge

  * hold check: input moved after the reading, output did not
  let inmove = abs(vinlate - vinread)
  let outmove = abs(vlate - vread)
  if inmove ge 0.1 and outmove lt 1m
    let holds = holds + 1
  else
    let vlevel = level[index]
    echo "no hold at $&vlevel V: input moved $&inmove V, output moved $&outmove V"
  end
  let index = index + 1
end

* track check: the output followed the input at every edge
* The buffer's offset reaches 13 mV in mismatch, so each edge is held to the
* offset at 0.5 V. A switch that never closes or a dead buffer moves the
* offset by the 200 mV between levels.
let tracks = 0
let index = 0
repeat 5
  let drift = abs(offsets[index] - offsets[0])
  let offset = abs(offsets[index])
  if drift lt 10m and offset lt 50m
    let tracks = tracks + 1
  else
    let vlevel = level[index]
    echo "no track at $&vlevel V: output $&offset V from input, $&drift V off the offset at 0.5 V"
  end
  let index = index + 1
end

* figures only when every level tracked and held
if holds eq 5 and tracks eq 5
  let index = 0
  repeat 5
    let vlevel = level[index]
    let stepsigned = signed[index]
    let magnitude = abs(stepsigned)
    echo "step_mv = $&magnitude"
    echo "step_signed_mv = $&stepsigned"
    if abs(vlevel - 0.9) lt 1m
      echo "step_0v9_mv = $&magnitude"
      echo "step_0v9_signed_mv = $&stepsigned"
    end
    let index = index + 1
  end
end
.endc

.end
