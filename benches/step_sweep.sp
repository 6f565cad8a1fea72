step_sweep: hold step of the whole macro from 0.5 to 1.3 V in 50 mV steps
* ----------------------------------------------------------------------------
* step_sweep.sp: signed hold step at 17 DC input levels
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
.param tcycle = 500n
.param tfirst = 100n
.csparam vhalf = {vdd/2}

* stimulus
* Each level is held for three cycles and read at the third hold edge. The
* input then moves by 200 mV at hold edge + 170 ns, inside that hold, to prove
* that the switch is open, and goes to the next level as the next track phase
* starts. The move is upwards up to 1.1 V and downwards above, so that the
* input stays within 0.5 to 1.3 V.
vsample sample_src 0 pulse(0 {vdd} {tfirst} 200p 200p 249.8n {tcycle})
vvin vin_src 0 pwl(0 0.50
+  1.520u 0.50  1.525u 0.70  1.600u 0.70  1.605u 0.55
+  3.020u 0.55  3.025u 0.75  3.100u 0.75  3.105u 0.60
+  4.520u 0.60  4.525u 0.80  4.600u 0.80  4.605u 0.65
+  6.020u 0.65  6.025u 0.85  6.100u 0.85  6.105u 0.70
+  7.520u 0.70  7.525u 0.90  7.600u 0.90  7.605u 0.75
+  9.020u 0.75  9.025u 0.95  9.100u 0.95  9.105u 0.80
+ 10.520u 0.80 10.525u 1.00 10.600u 1.00 10.605u 0.85
+ 12.020u 0.85 12.025u 1.05 12.100u 1.05 12.105u 0.90
+ 13.520u 0.90 13.525u 1.10 13.600u 1.10 13.605u 0.95
+ 15.020u 0.95 15.025u 1.15 15.100u 1.15 15.105u 1.00
+ 16.520u 1.00 16.525u 1.20 16.600u 1.20 16.605u 1.05
+ 18.020u 1.05 18.025u 1.25 18.100u 1.25 18.105u 1.10
+ 19.520u 1.10 19.525u 1.30 19.600u 1.30 19.605u 1.15
+ 21.020u 1.15 21.025u 0.95 21.100u 0.95 21.105u 1.20
+ 22.520u 1.20 22.525u 1.00 22.600u 1.00 22.605u 1.25
+ 24.020u 1.25 24.025u 1.05 24.100u 1.05 24.105u 1.30
+ 25.520u 1.30 25.525u 1.10)
vseq  seq_track_src 0 0
vmode test_mode_src 0 0

* Tight tolerances because the step is a fraction of a millivolt on 0.9 V
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
save v(vout) v(vin) v(sample)
tran 0.5n 25.6u

* readings at the third hold edge of each level
let level = vector(17)
let signed = vector(17)
let holds = 0
let index = 0
foreach fall 3 6 9 12 15 18 21 24 27 30 33 36 39 42 45 48 51
  let level[index] = 0.5 + 0.05*index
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

  * track check: output followed the input before the edge
  * hold check: input moved after the reading, output did not
  let offset = abs(vedge - vinedge)
  let inmove = abs(vinlate - vinread)
  let outmove = abs(vlate - vread)
  if offset lt 10m and inmove ge 0.1 and outmove lt 1m
    let holds = holds + 1
  else
    let vlevel = level[index]
    echo "no track and hold at $&vlevel V: output $&offset V from input at the edge, input moved $&inmove V, output moved $&outmove V"
  end
  let index = index + 1
end

* figures only when every level held
if holds eq 17
  let index = 0
  repeat 17
    let vlevel = level[index]
    let stepsigned = signed[index]
    echo "level_v = $&vlevel"
    echo "step_signed_mv = $&stepsigned"
    let index = index + 1
  end
end
.endc

.end
