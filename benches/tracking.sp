tracking: switch time constant over the input span
* ----------------------------------------------------------------------------
* tracking.sp: tau from VIN to HOLD at 0.5 to 1.3 V in 50 mV steps
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
* The input climbs in 50 mV steps, one at 125 ns into each track phase, so
* HOLD starts settled and the switch is fully on. tau is taken at 63.2 % of
* each step, with the 100 ohm source included.
.param tfirst = 100n
.csparam tfirst = {tfirst}

* stimulus
vsample sample_src 0 pulse(0 {vdd} {tfirst} 200p 200p 249.8n 500n 17)
vseq    seq_track_src 0 0
vmode   test_mode_src 0 0
vvin    vin_src    0 pwl(0 0.45
+ 225n 0.45 225.01n 0.50
+ 725n 0.50 725.01n 0.55
+ 1225n 0.55 1225.01n 0.60
+ 1725n 0.60 1725.01n 0.65
+ 2225n 0.65 2225.01n 0.70
+ 2725n 0.70 2725.01n 0.75
+ 3225n 0.75 3225.01n 0.80
+ 3725n 0.80 3725.01n 0.85
+ 4225n 0.85 4225.01n 0.90
+ 4725n 0.90 4725.01n 0.95
+ 5225n 0.95 5225.01n 1.00
+ 5725n 1.00 5725.01n 1.05
+ 6225n 1.05 6225.01n 1.10
+ 6725n 1.10 6725.01n 1.15
+ 7225n 1.15 7225.01n 1.20
+ 7725n 1.20 7725.01n 1.25
+ 8225n 1.25 8225.01n 1.30)

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
save v(xdut.hold) v(vin)
tran 0.5n 8.6u

let taus = vector(17)
let index = 0
repeat 17
  let tk = tfirst + index*500n + 125n
  let tbefore = tk - 1n
  let tafter = tk + 100n
  let vbefore = 1e9
  let vafter = -1e9
  let t63 = 1e9
  meas tran vbefore find v(xdut.hold) at=$&tbefore
  meas tran vafter find v(xdut.hold) at=$&tafter
  let target = vbefore + 0.632*(vafter - vbefore)
  meas tran t63 when v(xdut.hold)=$&target td=$&tk rise=1
  let taus[index] = (t63 - tk - 5p)*1e9
  let value = taus[index]
  let level = 0.5 + index*0.05
  echo "tau_ns = $&value"
  echo "tau_level_v = $&level"
  let index = index + 1
end
let spread = vecmax(taus) - vecmin(taus)
let worst = vecmax(taus)
echo "tau_max_ns = $&worst"
echo "tau_spread_ns = $&spread"
.endc

.end
