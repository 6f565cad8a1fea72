power_sequence: input current and clamp with DVDD absent or dropped
* ----------------------------------------------------------------------------
* power_sequence.sp: VIN loading while DVDD is down and AVDD is up
* ----------------------------------------------------------------------------

* The supplies ramp here, so the deck carries its own copy of the macro
* harness in place of macro.inc, whose supplies are fixed at {vdd} and
* {avdd}. Keep the two harnesses alike.

.include $ROOT/spice/track_hold.spice

* timing
* Steady figures wait 10 us after AVDD is up or DVDD is down, because the
* boost rail takes up to 6 us to start.
.param tramp   = 1u
.param tsettle = 10u
.param tdrop   = 20u
.param tfall   = 1u
.param tstop   = 40u
.csparam tup   = {tramp + tsettle}
.csparam tdrop = {tdrop}
.csparam tdown = {tdrop + tfall + tsettle}
.csparam tstop = {tstop}

* case
* DVDD starts at dvdd_first and ends at dvdd_last, as fractions of {vdd}.
* With track at 1, SAMPLE goes high once VB has settled and stays high.
.param level      = 1.3
.param dvdd_first = 0
.param dvdd_last  = 0
.param track      = 0

* supplies
vavdd avdd 0 pwl(0 0 {tramp} {avdd})
vdvdd dvdd 0 pwl(0 {dvdd_first*vdd} {tdrop} {dvdd_first*vdd}
+ {tdrop + tfall} {dvdd_last*vdd})

* source impedances
rvin    vin_src       vin       100
rsample sample_src    sample    500
rseq    seq_track_src seq_track 500
rmode   test_mode_src test_mode 500

* loads: SAR array, pad and tester
cload   vout  0 2p
cpad    atest 0 1p
ctester atest 0 10p
rtester atest 0 10meg

* macro
xdut vin vout atest sample seq_track test_mode dvdd avdd 0 track_hold

* stimulus
* SAMPLE comes from logic on DVDD, so its high level falls with DVDD. The
* track must follow a hold, because only a hold charges the bootstrap
* capacitor that turns the NMOS switch on.
vvin    vin_src       0 {level}
venable enable        0 pwl(0 0 {tramp + tsettle} 0 {tramp + tsettle + 200p} {track})
bsample sample_src    0 v = v(dvdd)*v(enable)
vseq    seq_track_src 0 0
vmode   test_mode_src 0 0

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
save v(vin) v(xdut.hold) v(xdut.vb) i(vvin)

* Vectors that outlive a run are made before the first analysis, because a
* vector first made after a tran belongs to that run's plot and is gone in
* the next.
let levels = vector(3)
let levels[0] = 0.5
let levels[1] = 0.9
let levels[2] = 1.3
let absent  = vector(3)
let powered = vector(3)
let dropped = vector(3)
let peaks   = vector(3)

* ---------------------------------------------------------------- DVDD absent

alterparam dvdd_first = 0
alterparam dvdd_last  = 0
alterparam track      = 0
let index = 0
foreach tag 0v5 0v9 1v3
  let vlevel = levels[index]
  alterparam level = $&vlevel
  reset
  tran 2n $&tdrop
  let current = 1e9
  let pin     = -1e9
  let rail    = -1e9
  let draw = abs(i(vvin))
  meas tran current max draw from=$&tup to=$&tdrop
  meas tran pin min v(vin) from=$&tup to=$&tdrop
  meas tran rail min v(xdut.vb) from=$&tup to=$&tdrop
  let absent[index] = current*1e3
  let current_ma = absent[index]
  echo "vin_current_{$tag}_ma = $&current_ma"
  echo "vin_pin_{$tag}_v = $&pin"
  echo "vb_absent_{$tag}_v = $&rail"
  if index eq 2
    echo "vin_clamp_v = $&pin"
  end
  let index = index + 1
end
let worst = vecmax(absent)
echo "vin_current_ma = $&worst"

* ---------------------------------------------------------------- DVDD up

alterparam dvdd_first = 1
alterparam dvdd_last  = 1
alterparam track      = 0
let index = 0
foreach tag 0v5 0v9 1v3
  let vlevel = levels[index]
  alterparam level = $&vlevel
  reset
  tran 2n $&tdrop
  let current = 1e9
  let draw = abs(i(vvin))
  meas tran current max draw from=$&tup to=$&tdrop
  let powered[index] = current*1e9
  let current_na = powered[index]
  echo "vin_current_powered_{$tag}_na = $&current_na"
  let index = index + 1
end
let worst = vecmax(powered)
echo "vin_current_powered_na = $&worst"

* ---------------------------------------------------------------- DVDD dropped in track

alterparam dvdd_first = 1
alterparam dvdd_last  = 0
alterparam track      = 1
let index = 0
foreach tag 0v5 0v9 1v3
  let vlevel = levels[index]
  alterparam level = $&vlevel
  reset
  tran 2n $&tstop
  let held    = 1e9
  let input   = -1e9
  let peak    = 1e9
  let current = 1e9
  let pin     = -1e9
  let rail    = -1e9
  let draw = abs(i(vvin))
  meas tran held find v(xdut.hold) at=$&tdrop
  meas tran input find v(vin) at=$&tdrop
  meas tran peak max draw from=$&tdrop to=$&tstop
  meas tran current max draw from=$&tdown to=$&tstop
  meas tran pin min v(vin) from=$&tdrop to=$&tstop
  meas tran rail min v(xdut.vb) from=$&tdown to=$&tstop
  let peaks[index]   = peak*1e3
  let dropped[index] = current*1e3
  let peak_ma    = peaks[index]
  let current_ma = dropped[index]
  let track_mv   = abs(held - input)*1e3
  echo "drop_track_{$tag}_mv = $&track_mv"
  echo "drop_peak_{$tag}_ma = $&peak_ma"
  echo "drop_current_{$tag}_ma = $&current_ma"
  echo "drop_pin_{$tag}_v = $&pin"
  echo "vb_dropped_{$tag}_v = $&rail"
  if index eq 2
    echo "drop_clamp_v = $&pin"
  end
  let index = index + 1
end
let worst = vecmax(peaks)
echo "drop_peak_ma = $&worst"
let worst = vecmax(dropped)
echo "drop_current_ma = $&worst"
.endc

.end
