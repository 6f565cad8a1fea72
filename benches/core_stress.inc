* ----------------------------------------------------------------------------
* core_stress.inc: worst terminal voltages of the hold_core devices
* ----------------------------------------------------------------------------
*
* Included after a deck's last transient of the whole macro; works on the
* current plot and leaves stress_worst, hv, bot_low and top_gap for the deck
* to print. A device counts gate to body only while it has no channel,
* that is while its gate is not beyond the nearer source or drain terminal in
* the inverting direction; with a channel the oxide faces the channel, whose
* potential lies between source and drain.

.control

* nodes
let hold  = v(xdut.hold)
let vin   = v(vin)
let trk   = v(xdut.trk)
let trkb  = v(xdut.trkb)
let dvdd  = v(dvdd)
let vb    = v(xdut.vb)
let ngate = v(xdut.xcore.ngate)
let pgate = v(xdut.xcore.pgate)
let top   = v(xdut.xcore.top)
let bot   = v(xdut.xcore.bot)
let bmid  = v(xdut.xcore.bmid)
let pboot = v(xdut.xcore.pboot)
let ncas  = v(xdut.xcore.ncas)
let x     = v(xdut.xcore.x)
let xb    = v(xdut.xcore.xb)
let ym    = v(xdut.xcore.ym)
let sn    = v(xdut.xcore.sn)
let up    = v(xdut.xcore.up)
let trkv  = v(xdut.xcore.trkv)
let hldv  = v(xdut.xcore.hldv)
let cy    = v(xdut.xcore.cy)
let cym   = v(xdut.xcore.cym)
let dlow  = v(xdut.xcore.dlow)
let gnd   = vin*0

* 01v8 devices: kind 1 NMOS, 0 PMOS
set stress_name   = ( MN    MND1  MC    MCV   MB4   MB4N  MB5   MB7   MB9   MB1   MB10  MXN   MYN1  MYN2  MUN   MIN   MLN1  MLN2  MP    MPD1  MB2   MB3   MB4P  MB6   MB11  MXP   MYP1  MYP2  MSP   MUP   MIP   MLP1  MLP2  MCP1  MCP2  MDP   MDN   MLK   MSK   )
set stress_kind   = ( 1     1     1     1     1     1     1     1     1     1     1     1     1     1     1     1     1     1     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     0     1     1     0     )
set stress_drain  = ( hold  vin   cy    cy    bot   bmid  pboot pboot ncas  bot   bmid  x     xb    ym    up    pgate hldv  trkv  hold  vin   vb    ngate bmid  pboot ncas  x     xb    xb    sn    up    pgate hldv  trkv  cym   cy    dlow  dlow  trkv  sn    )
set stress_gate   = ( ngate gnd   hold  ngate ngate trk   ngate trkv  x     xb    xb    trkv  up    trkv  sn    trkv  trk   trkb  pgate dvdd  ngate pboot trkb  trkv  x     trkv  trkv  up    trkv  sn    trkv  trkv  hldv  trkv  up    dvdd  dvdd  dlow  up    )
set stress_source = ( vin   vin   cy    vin   bmid  vin   bot   bot   gnd   gnd   gnd   gnd   ym    gnd   gnd   gnd   gnd   gnd   vin   vin   top   top   vin   vb    vb    vb    vb    vb    vb    vb    vb    vb    vb    vb    cym   vb    gnd   gnd   vb    )
set stress_body   = ( gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   gnd   dvdd  dvdd  top   top   dvdd  vb    vb    vb    vb    vb    vb    vb    vb    vb    vb    vb    vb    vb    gnd   gnd   vb    )
set stress_pair   = ( gate-source gate-drain drain-source gate-body )

* worst pair of every device
let stress_worst = 0
let stress_at = 0
let stress_index = 1
repeat 39
  set k = "$&stress_index"
  let vd = $stress_drain[$k]
  let vg = $stress_gate[$k]
  let vs = $stress_source[$k]
  let vbody = $stress_body[$k]
  let low  = (vd + vs - abs(vd - vs))/2
  let high = (vd + vs + abs(vd - vs))/2
  if $stress_kind[$k] eq 1
    let channel = (vg - low) gt 0
  else
    let channel = (high - vg) gt 0
  end
  let pairs = vector(4)
  let pairs[0] = vecmax(abs(vg - vs))
  let pairs[1] = vecmax(abs(vg - vd))
  let pairs[2] = vecmax(abs(vd - vs))
  let pairs[3] = vecmax(abs(vg - vbody)*(1 - channel))
  let pair_index = 0
  repeat 4
    if pairs[pair_index] gt stress_worst
      let stress_worst = pairs[pair_index]
      let stress_at = (stress_index - 1)*4 + pair_index
    end
    let pair_index = pair_index + 1
  end
  let stress_index = stress_index + 1
end

* capacitor plates
let plates = vecmax(abs(top - bot))
if plates gt stress_worst
  let stress_worst = plates
  let stress_at = -1
end

* thick-oxide cascode and NGATE sense, rated for 5 V and reported apart
let hv = vecmax(abs(ngate - ncas))
let hv = max(hv, vecmax(abs(x - ncas)))
let hv = max(hv, vecmax(abs(x - ngate)))
let hv = max(hv, vecmax(abs(ngate - sn)))
let hv = max(hv, vecmax(abs(ngate)))

* junctions: BOT diffusions to the substrate, and the p+ drain of MB2 on VB
* into the TOP well
let bot_low = vecmin(bot)
let top_gap = vecmax(vb - top)

if stress_at ge 0
  let device_at = floor(stress_at/4) + 1
  let pair_at = stress_at - (device_at - 1)*4 + 1
  set k = "$&device_at"
  set j = "$&pair_at"
  echo "core stress worst at $stress_name[$k] $stress_pair[$j]"
else
  echo "core stress worst across a capacitor"
end
.endc
