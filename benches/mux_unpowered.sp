mux_unpowered: ATEST isolation with AVDD up and DVDD absent
* ----------------------------------------------------------------------------
* mux_unpowered.sp: test mux isolation while DVDD is absent
* ----------------------------------------------------------------------------

* AVDD ramps with DVDD held at 0 V, while another block drives ATEST to AVDD
* through the pad. VOUT is held at 0.9 V through 10 kohm, so that any current
* through the mux shows as a shift of VOUT. Fast and slow AVDD ramps. Ramp
* figures start at AVDD 90 %, because below that the buffer cannot hold VOUT
* up and the switch PMOS drain diode to its well conducts by design.

.param tramp = 1u

* supplies
vavdd avdd 0 pwl(0 0 {tramp} {avdd})
vdvdd dvdd 0 0
vmode test_mode 0 0

* VOUT side
vbuffer vout_src 0 0.9
rbuffer vout_src vout 10k
cload   vout 0 2p
vsense  vout mux_in 0

* ATEST driven to AVDD through the pad and tester
vdrive drive 0 pwl(0 0 {tramp} {avdd})
rdrive drive atest 100
cpad    atest 0 1p
ctester atest 0 10p
rtester atest 0 10meg

xmux mux_in atest test_mode dvdd avdd 0 test_mux

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
save v(vout) v(atest) v(xmux.on) v(xmux.onb) i(vsense) i(vavdd)
foreach ramp 1e-6 100e-6
  alterparam tramp = $ramp
  reset
  let tup = 0.9*$ramp
  let tsettle = $ramp + 5e-6
  let tstop = $ramp + 50e-6
  tran 1n $&tstop

  let imux = 1e9
  let imux_ramp = 1e9
  let shift = 1e9
  let shift_ramp = 1e9
  let gate = 1e9
  let supply = 1e9
  let atest_end = -1e9
  let current = abs(i(vsense))
  let move = abs(v(vout) - 0.9)
  meas tran imux max current from=$&tsettle to=$&tstop
  meas tran imux_ramp max current from=$&tup to=$&tsettle
  meas tran shift max move from=$&tsettle to=$&tstop
  meas tran shift_ramp max move from=$&tup to=$&tsettle
  meas tran gate max v(xmux.on) from=0 to=$&tstop
  meas tran supply avg i(vavdd) from=$&tsettle to=$&tstop
  meas tran atest_end find v(atest) at=$&tstop

  let ramp_us = $ramp*1e6
  let imux_na = imux*1e9
  let imux_ramp_na = imux_ramp*1e9
  let shift_uv = shift*1e6
  let shift_ramp_uv = shift_ramp*1e6
  let avdd_na = -supply*1e9
  echo "ramp_us = $&ramp_us"
  echo "mux_current_na = $&imux_na"
  echo "mux_current_ramp_na = $&imux_ramp_na"
  echo "vout_shift_uv = $&shift_uv"
  echo "vout_shift_ramp_uv = $&shift_ramp_uv"
  echo "switch_gate_max_v = $&gate"
  echo "avdd_static_na = $&avdd_na"
  echo "atest_v = $&atest_end"
end
.endc

.end
