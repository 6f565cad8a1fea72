boost: boost rail level, ripple, start-up and loop gain under the switch core
* ----------------------------------------------------------------------------
* boost.sp: boost rail VB under the switch core's load
* ----------------------------------------------------------------------------

.csparam supply = {avdd}

* supplies
* The DC value serves the forced operating point and the loop gain, the
* ramp the start-up runs.
vavdd avdd_src 0 dc {avdd} pwl(0 0 1u {avdd})
ravdd avdd_src avdd 1
vdvdd dvdd     0    {vdd}

* boost rail
xref vb avdd 0 boost_ref

* load: the switch core tracking 0.9 V at 2 MHz
vvin  vin_src  0    0.9
rvin  vin_src  vin  100
vtrk  trk_src  0    pulse(0 {vdd} 0 200p 200p 249.8n 500n)
vtrkb trkb_src 0    pulse({vdd} 0 0 200p 200p 249.8n 500n)
rtrk  trk_src  trk  500
rtrkb trkb_src trkb 500
xcore vin hold trk trkb dvdd vb 0 hold_core
chold hold 0 10f

* current into the core's VB pin, positive into the pin
.probe i(xcore,6)

* output resistance: 1 uA more load, from the DC sweep only
itest vb 0 dc 0

* loop gains
* Both loops close inside the cell, so neither can be opened from here. A
* loop node is driven through a large capacitor instead, once as it is and
* once with the loop held at AC ground further on. The first run returns
* the loop current together with the passive current of the node, the
* second the passive current alone, and the loop gain is their difference
* over the passive current. This matched a loop opened at a gate to 0.4
* degrees. The core loop is driven at O1 and held at PG, the buffer loop
* driven at GR and held at VB. Every capacitor is 0 F outside its own run,
* because even 1 fF on the idle source stopped a transient with a time step
* too small.
vdrive   drive   0 dc 0 ac 1
cdrive1  xref.o1 drive 0
cground1 xref.pg 0     0
cdrive2  xref.gr drive 0
cground2 vb      0     0

* initial levels
* SPICE holds .ic nodes during the operating point of a transient without
* uic, so the forced run gets every loop node at its level in the running
* operating point. The ramp runs start every node at 0 V. The first stuck
* run starts from the zero-current state with AVDD up: PG and the buffer
* loads at AVDD, the core, both amplifiers, VREF and VB at 0 V, and the
* start-up nodes at their running levels. The second starts from the state
* that a release near 0.7 V on VREF let the core keep at -40 C: the core at
* 40 % current with both PNPs off, VB down, KICK and KICKB half way.
.param ic_avdd=0 ic_vb=0 ic_pg=0 ic_gr=0 ic_gm=0 ic_tail=0 ic_a=0 ic_b=0
.param ic_e2=0 ic_d1=0 ic_o1=0 ic_nb=0 ic_bt=0 ic_vref=0 ic_vt=0
.param ic_kick=0 ic_kickb=0
.ic v(avdd)={ic_avdd} v(avdd_src)={ic_avdd} v(vb)={ic_vb} v(xref.pg)={ic_pg}
+   v(xref.gr)={ic_gr} v(xref.gm)={ic_gm} v(xref.tail)={ic_tail}
+   v(xref.a)={ic_a} v(xref.b)={ic_b} v(xref.e2)={ic_e2} v(xref.d1)={ic_d1}
+   v(xref.o1)={ic_o1} v(xref.nb)={ic_nb} v(xref.bt)={ic_bt}
+   v(xref.vref)={ic_vref} v(xref.vt)={ic_vt} v(xref.kick)={ic_kick}
+   v(xref.kickb)={ic_kickb}

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* ---------------------------------------------------------------- running state

save vb avdd xref.pg xref.gr xref.gm xref.tail xref.a xref.b xref.e2
+ xref.d1 xref.o1 xref.nb xref.bt xref.vref xref.vt xref.kick xref.kickb
op
let static_now = v(vb)
let kick_now   = v(xref.kick)
let kickb_now  = v(xref.kickb)

* running levels for the forced run
foreach node pg gr gm tail a b e2 d1 o1 nb bt vref vt kick kickb
  let level = v(xref.$node)
  alterparam ic_$node = $&level
end
alterparam ic_vb   = $&static_now
alterparam ic_avdd = $&supply

setplot const
let vb_static   = op1.static_now
let kick_level  = op1.kick_now
let kickb_level = op1.kickb_now

* start-up idle in the running state: KICK low, KICKB at AVDD
echo "kick_running_v = $&kick_level"
echo "kickb_running_v = $&kickb_level"

* ---------------------------------------------------------------- output resistance

* The core sits in hold here, so its own leakage is part of the load.
save vb
dc itest 0 1u 1u
let vb_sweep  = v(vb)
let rout_kohm = 1e9
if length(vb_sweep) eq 2
  let rout_kohm = (vb_sweep[0] - vb_sweep[1])/1e-6/1e3
end
echo "rout_kohm = $&rout_kohm"
setplot const

* ---------------------------------------------------------------- loop gains

* core loop first, then the buffer loop
save vdrive#branch
foreach loop_index 1 2
  if $loop_index eq 1
    set drive = cdrive1
    set held  = cground1
  else
    set drive = cdrive2
    set held  = cground2
  end
  alter $drive = 1
  ac dec 50 1 1g
  set driven = $curplot
  alter $held = 1
  ac dec 50 1 1g
  alter $held  = 0
  alter $drive = 0
  let loop    = ({$driven}.i(vdrive) - i(vdrive))/i(vdrive)
  let loop_db = db(loop)
  let margin  = 180 + cph(loop)*180/pi

  * failing values first
  let loop_gain_db     = -999
  let ugf_khz          = 0
  let phase_margin_deg = -999
  let ugf              = 0
  let pm               = -999

  * A loop gain that is not positive at DC keeps every figure failing, and
  * so does an operating point off the running state. The margin is read
  * at the last 0 dB crossing.
  let loop_gain_db = loop_db[0]
  if const.vb_static gt 1.0
    if real(loop[0]) gt 0
      if loop_gain_db gt 0
        meas ac ugf when loop_db=0 cross=LAST
        meas ac pm  find margin at=ugf
        let ugf_khz          = ugf/1e3
        let phase_margin_deg = pm
      end
    end
  end
  echo "loop_gain_db = $&loop_gain_db"
  echo "ugf_khz = $&ugf_khz"
  echo "phase_margin_deg = $&phase_margin_deg"
  setplot const
end

* ---------------------------------------------------------------- loaded level

* Forced run from the running operating point with AVDD flat, then the core
* switching. VB settles within a few microseconds, long before the window.
let settled  = 0
let vb_max_v = 1e9
reset
alter @vavdd[pwl] = [ 0 $&supply 1 $&supply ]
save vb avdd vavdd#branch xcore:vb#branch
tran 1n 12u 0 2n

* failing values first
let vb_ripple_mv = 1e9
let vb_mean      = 0
let vb_high      = 1e9
let vb_low       = -1e9
let vb_top       = 1e9
let iload        = 0
let isupply      = 0
meas tran vb_mean avg v(vb) from=10u to=12u
meas tran vb_high max v(vb) from=10u to=12u
meas tran vb_low  min v(vb) from=10u to=12u
meas tran vb_top  max v(vb)
meas tran iload   avg i(xcore:vb) from=10u to=12u
meas tran isupply avg i(vavdd) from=10u to=12u
let vb_v         = vb_mean
let vb_ripple_mv = (vb_high - vb_low)*1e3
let iload_ua     = iload*1e6
let isupply_ua   = -isupply*1e6
let vb_static_v  = const.vb_static

* drop from the core at rest in hold, which test mode approaches, to the
* core switching
let vb_drop_mv   = (vb_static_v - vb_mean)*1e3
echo "vb_v = $&vb_v"
echo "vb_ripple_mv = $&vb_ripple_mv"
echo "vb_static_v = $&vb_static_v"
echo "vb_drop_mv = $&vb_drop_mv"
echo "iload_ua = $&iload_ua"
echo "isupply_ua = $&isupply_ua"

let const.settled  = vb_mean
let const.vb_max_v = vb_top
setplot const

* A settled VB outside 1.0 to 1.95 V means that the forced start failed, and
* no band is drawn from it.
let band_ok = 0
if settled gt 1.0
  if settled lt 1.95
    let band_ok = 1
  end
end

* ---------------------------------------------------------------- supply ramps

let ramps    = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let stops    = vector(2)
let stops[0] = 30e-6
let stops[1] = 130e-6
let rising   = 0.9*supply

foreach node avdd vb pg gr gm tail a b e2 d1 o1 nb bt vref vt kick kickb
  alterparam ic_$node = 0
end
reset

let run = 0
while run lt 2
  setplot const
  let ramp = ramps[run]
  let stop = stops[run]
  alter @vavdd[pwl] = [ 0 0 $&ramp $&supply ]
  save vb avdd
  tran 2n $&stop 0 5n uic

  * failing values first: the run length
  let time_us = stop*1e6
  let top     = 1e9
  meas tran top max v(vb)
  if top gt const.vb_max_v
    let const.vb_max_v = top
  end
  if const.band_ok
    let outside = abs(v(vb) - const.settled) - 0.01*const.settled
    let last    = length(outside) - 1
    if outside[last] le 0
      let t90   = -1
      let enter = -1
      meas tran t90   when v(avdd)=$&rising rise=1
      meas tran enter when outside=0 cross=LAST
      if t90 gt 0
        if enter gt t90
          let time_us = (enter - t90)*1e6
        end
        if enter ge 0
          if enter le t90
            let time_us = 0
          end
        end
      end
    end
  end
  echo "time_us = $&time_us"

  setplot const
  let run = run + 1
end

* ---------------------------------------------------------------- stuck starts

foreach node avdd pg gr gm
  alterparam ic_$node = $&supply
end
alterparam ic_kick  = $&kick_level
alterparam ic_kickb = $&kickb_level

* zero-current state first, then the state left by a release near 0.7 V
let start = 0
while start lt 2
  if start eq 1
    let false_pg    = supply - 1.32
    let false_tail  = supply - 1.48
    let false_gr    = supply - 1.19
    let false_gm    = supply - 0.81
    let false_kickb = supply - 1.46
    alterparam ic_pg    = $&false_pg
    alterparam ic_tail  = $&false_tail
    alterparam ic_gr    = $&false_gr
    alterparam ic_gm    = $&false_gm
    alterparam ic_kickb = $&false_kickb
    alterparam ic_kick  = 1.02
    alterparam ic_a     = 0.514
    alterparam ic_b     = 0.538
    alterparam ic_e2    = 0.538
    alterparam ic_d1    = 0.900
    alterparam ic_o1    = 0.886
    alterparam ic_nb    = 0.926
    alterparam ic_bt    = 0.003
    alterparam ic_vref  = 0.736
    alterparam ic_vt    = 0.530
    alterparam ic_vb    = 0.006
    set figure = time_stuck_false_us
  else
    set figure = time_stuck_us
  end
  reset
  alter @vavdd[pwl] = [ 0 $&supply 1 $&supply ]
  save vb xref.kick
  tran 2n 30u 0 5n uic

  * failing values first: the run length
  let time_stuck = 30
  let top        = 1e9
  let kick_peak  = 0
  meas tran top       max v(vb)
  meas tran kick_peak max v(xref.kick)
  if top gt const.vb_max_v
    let const.vb_max_v = top
  end
  if const.band_ok
    let outside = abs(v(vb) - const.settled) - 0.01*const.settled
    let last    = length(outside) - 1
    if outside[last] le 0
      let enter = -1
      meas tran enter when outside=0 cross=LAST
      if enter ge 0
        let time_stuck = enter*1e6
      end
    end
  end
  if const.start eq 0
    echo "kick_peak_v = $&kick_peak"
  end
  echo "$figure = $&time_stuck"
  setplot const
  let start = start + 1
end

setplot const
echo "vb_max_v = $&vb_max_v"
.endc

.end
