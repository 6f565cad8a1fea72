settle: buffer settling after a full-span step, and core terminal voltages
* ----------------------------------------------------------------------------
* settle.sp: 0.8 V steps at the start of track, rising and falling
* ----------------------------------------------------------------------------

.include benches/macro.inc

* timing
* Three clocks track the start level. The input steps at the start of the
* fourth track phase and is read 150 ns after its hold edge. SAMPLE then stays
* low, the final value is read 2 us after the hold edge, and the input moves
* by 200 mV inside the same hold to prove that the switch is open.
.param start  = 0.5
.param finish = 1.3
.param tfirst = 100n
.param tstep  = {tfirst + 3*500n}
.param tedge  = {tstep + 250.1n}
.param tmove  = {tedge + 2.05u}
.csparam vhalf = {vdd/2}

* stimulus
vsample sample_src 0 pulse(0 {vdd} {tfirst} 200p 200p 249.8n 500n 4)
vvin    vin_src    0 pwl(0 {start} {tstep} {start} {tstep + 1n} {finish}
+                        {tmove} {finish} {tmove + 5n} {0.9 + (finish - 0.9)*0.5})
vseq    seq_track_src 0 0
vmode   test_mode_src 0 0

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
save v(vout) v(vin) v(sample) v(dvdd) v(xdut.hold) v(xdut.trk) v(xdut.trkb)
+ v(xdut.xcore.ngate) v(xdut.xcore.pgate) v(xdut.xcore.top) v(xdut.xcore.bot)
+ v(xdut.xcore.pboot) v(xdut.xcore.ncas)
let error = vector(2)
let stress = vector(2)
let gatebulk = vector(2)
let gatechannel = vector(2)
let holds = 0
let index = 0
foreach direction rise fall
  if index eq 0
    alterparam start = 0.5
    alterparam finish = 1.3
  else
    alterparam start = 1.3
    alterparam finish = 0.5
  end
  reset
  tran 1n 4.3u

  let tedge = 1e9
  let vread = 1e9
  let vfinal = -1e9
  meas tran tedge when v(sample)=$&vhalf fall=4
  let tread = tedge + 150n
  let tfinal = tedge + 2u
  let tend = tedge + 2.25u
  meas tran vread find v(vout) at=$&tread
  meas tran vfinal find v(vout) at=$&tfinal
  let error[index] = abs(vread - vfinal)*1000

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
    echo "no hold on the $direction step"
  end

  * core terminal pairs, worst over the run: every pair of terminals of
  * every hold_core device (gate, drain, source and body of each MOS
  * device, both plates of CH and CB). Junctions of the n-wells to the
  * substrate are not device terminal pairs and are not measured here.
  let w_hold = v(xdut.hold)
  let w_vin = v(vin)
  let w_ngate = v(xdut.xcore.ngate)
  let w_pgate = v(xdut.xcore.pgate)
  let w_top = v(xdut.xcore.top)
  let w_bot = v(xdut.xcore.bot)
  let w_pboot = v(xdut.xcore.pboot)
  let w_ncas = v(xdut.xcore.ncas)
  let w_trk = v(xdut.trk)
  let w_trkb = v(xdut.trkb)
  let w_supply = v(dvdd)
  let pairs = vector(36)
  let pairs[0] = vecmax(abs(w_hold - w_pgate))
  let pairs[1] = vecmax(abs(w_hold - w_vin))
  let pairs[2] = vecmax(abs(w_hold - w_supply))
  let pairs[3] = vecmax(abs(w_pgate - w_vin))
  let pairs[4] = vecmax(abs(w_pgate - w_supply))
  let pairs[5] = vecmax(abs(w_vin - w_supply))
  let pairs[6] = vecmax(abs(w_hold - w_ngate))
  let pairs[7] = vecmax(abs(w_hold))
  let pairs[8] = vecmax(abs(w_ngate - w_vin))
  let pairs[9] = vecmax(abs(w_ngate))
  let pairs[10] = vecmax(abs(w_vin))
  let pairs[11] = vecmax(abs(w_bot - w_trkb))
  let pairs[12] = vecmax(abs(w_bot))
  let pairs[13] = vecmax(abs(w_trkb))
  let pairs[14] = vecmax(abs(w_supply - w_ngate))
  let pairs[15] = vecmax(abs(w_supply - w_top))
  let pairs[16] = vecmax(abs(w_ngate - w_top))
  let pairs[17] = vecmax(abs(w_ngate - w_pboot))
  let pairs[18] = vecmax(abs(w_pboot - w_top))
  let pairs[19] = vecmax(abs(w_bot - w_ngate))
  let pairs[20] = vecmax(abs(w_bot - w_vin))
  let pairs[21] = vecmax(abs(w_pboot - w_bot))
  let pairs[22] = vecmax(abs(w_pboot))
  let pairs[23] = vecmax(abs(w_pboot - w_trk))
  let pairs[24] = vecmax(abs(w_pboot - w_supply))
  let pairs[25] = vecmax(abs(w_trk - w_supply))
  let pairs[26] = vecmax(abs(w_trk - w_bot))
  let pairs[27] = vecmax(abs(w_trk))
  let pairs[28] = vecmax(abs(w_ngate - w_ncas))
  let pairs[29] = vecmax(abs(w_supply - w_ncas))
  let pairs[30] = vecmax(abs(w_supply))
  let pairs[31] = vecmax(abs(w_ncas))
  let pairs[32] = vecmax(abs(w_ncas - w_trkb))
  let pairs[33] = vecmax(abs(w_pgate - w_trk))
  let pairs[34] = vecmax(abs(w_pgate))
  let pairs[35] = vecmax(abs(w_top - w_bot))
  let stress[index] = vecmax(pairs)
  let gatebulk[index] = pairs[9]
  let gatechannel[index] = (pairs[6] + pairs[8] + abs(pairs[6] - pairs[8]))/2
  let index = index + 1
end

* figures only when both steps held
if holds eq 2
  let index = 0
  repeat 2
    let value = error[index]
    echo "error_mv = $&value"
    let value = stress[index]
    echo "core_stress_v = $&value"
    let value = gatebulk[index]
    echo "core_gate_bulk_v = $&value"
    let value = gatechannel[index]
    echo "core_gate_channel_v = $&value"
    let index = index + 1
  end
end
.endc

.end
