core_step: hold step of the drawn core alone at 0.9 V
* ----------------------------------------------------------------------------
* core_step.sp: hold step of hold_core at 0.9 V
* ----------------------------------------------------------------------------

* timing
* The core starts in hold so that the bootstrap capacitor charges, then
* tracks for three clocks. The step is read at the third hold edge + 150 ns,
* and the input moves by 200 mV at the edge + 170 ns to prove that the
* switch is open.
.param level  = 0.9
.param tfirst = 100n
.param tedge  = {tfirst + 2*500n + 250.1n}
.param tmove  = {tedge + 170n}
.param tstop  = {tedge + 250n}
.csparam vhalf = {vdd/2}
.csparam tstop = {tstop}

* supplies
vdvdd dvdd 0 {vdd}
vvb   vb   0 {vb}

* stimulus
* TRKB is the complement of TRK with the same 200 ps edges, as the gate
* driver's phases switch off together.
vtrk  trk_src  0 pulse(0 {vdd} {tfirst} 200p 200p 249.8n 500n 3)
vtrkb trkb_src 0 pulse({vdd} 0 {tfirst} 200p 200p 249.8n 500n 3)
vvin  vin_src  0 pwl(0 {level} {tmove} {level} {tmove + 5n} {level - 0.2})

* source impedances
rvin  vin_src  vin  100
rtrk  trk_src  trk  300
rtrkb trkb_src trkb 300

* core and buffer input load
xcore vin hold trk trkb dvdd vb 0 hold_core
cload hold 0 10f

* Tight tolerances because the step is a fraction of a millivolt on 0.9 V. A
* run at half the time step moved it by 0.1 uV (extracted core, typical and
* fast_hot).
.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
save v(hold) v(vin) v(trk)
tran 0.1n $&tstop

let tedge = 1e9
let vedge = 1e9
let vread = -1e9
let vlate = 1e9
let vinedge = -1e9
let vinread = 1e9
let vinlate = 1e9
meas tran tedge when v(trk)=$&vhalf fall=3
let tread = tedge + 150n
let tlate = tedge + 245n
meas tran vedge find v(hold) at=$&tedge
meas tran vread find v(hold) at=$&tread
meas tran vlate find v(hold) at=$&tlate
meas tran vinedge find v(vin) at=$&tedge
meas tran vinread find v(vin) at=$&tread
meas tran vinlate find v(vin) at=$&tlate
let signed = (vread - vedge)*1000
let magnitude = abs(signed)

* track check: HOLD followed VIN up to the edge
* hold check: VIN moved after the reading, HOLD did not
let offset = abs(vedge - vinedge)
let inmove = abs(vinlate - vinread)
let outmove = abs(vlate - vread)
if offset lt 10m and inmove ge 0.1 and outmove lt 1m
  echo "step_0v9_mv = $&magnitude"
  echo "step_0v9_signed_mv = $&signed"
else
  echo "no track and hold: HOLD $&offset V from VIN at the edge, VIN moved $&inmove V, HOLD moved $&outmove V"
end
.endc

.end
