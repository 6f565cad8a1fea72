startup: bias start-up from an all-zero state, fast and slow supply ramps
* ----------------------------------------------------------------------------
* startup.sp: bias current settling after AVDD ramps from 0 V
* ----------------------------------------------------------------------------

.csparam supply = {avdd}

* supplies
* The DC value serves the forced operating point, the ramp the transients.
vavdd avdd_src 0 dc {avdd} pwl(0 0 1u {avdd})
ravdd avdd_src avdd 1

* input through the source impedance
vvin vin_src 0 dc 0.9
rvin vin_src inp 100

* bias and buffer as connected in the macro
xbias ibias avdd 0 bias
xbuf  inp out out ibias avdd 0 buffer_ota

* loads: SAR array, and the test mux held off with its pad and tester
vdvdd   dvdd          0         {vdd}
vmode   test_mode_src 0         0
rmode   test_mode_src test_mode 500
xmux    out atest test_mode dvdd avdd 0 test_mux
cload   out   0 2p
cpad    atest 0 1p
ctester atest 0 10p
rtester atest 0 10meg

* pin currents, positive into the pin
.probe i(xbias,1) i(xbuf,5)

* forced start
* The operating point is pushed towards the running state, so the band
* never comes from the state that a stuck circuit reaches by itself.
.nodeset v(xbias.ngate)=0.85 v(xbias.pgate)={avdd - 1.4} v(xbias.kick)=0

* stuck start
* The ramp runs start every node at 0 V. The last run starts from the state
* that a running bias can fall into: AVDD already up, the beta multiplier at
* zero current and the start-up nodes (KICK, PULLUP) at their levels in the
* running operating point. AVDD starts up because a supply ramp alone can
* kick the loop out of that state.
.param stuck      = 0
.param kick_level = 0
.param pull_level = 0
.ic v(avdd)={stuck*avdd} v(avdd_src)={stuck*avdd} v(xbias.pgate)={stuck*avdd}
+   v(xbias.ngate)=0 v(xbias.degen)=0
+   v(xbias.kick)={stuck*kick_level} v(xbias.pullup)={stuck*pull_level}

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1

* running state
save xbias:ibias#branch xbias.kick xbias.pullup
op
let running_now = i(xbias:ibias)
let kick_now    = v(xbias.kick)
let pull_now    = v(xbias.pullup)
setplot const
let running    = op1.running_now
let kick_level = op1.kick_now
let pull_level = op1.pull_now
let iref_ua = running*1e6
echo "iref_ua = $&iref_ua"

* A running current under 1 uA means that the forced start failed, and no
* band is drawn from it.
let band_ok = running gt 1e-6

* fast ramp, then slow ramp
let ramps    = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let stops    = vector(2)
let stops[0] = 30e-6
let stops[1] = 130e-6
let rising   = 0.9*supply

let run = 0
while run lt 2
  setplot const
  let ramp = ramps[run]
  let stop = stops[run]
  let step = stop/4000
  alter @vavdd[pwl] = [ 0 0 $&ramp $&supply ]
  save avdd xbias:ibias#branch xbuf:avdd#branch
  tran $&step $&stop 0 $&step uic

  * failing value first: the run length
  let time_us = stop*1e6
  if band_ok
    let current = i(xbias:ibias)
    let outside = abs(current - running) - 0.05*running
    let last    = length(outside) - 1
    let settled = outside[last] le 0
    if settled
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

  * idle current of the buffer, from the end of the fast run
  if run eq 0
    let ibuffer_ua = 0
    let ibuffer    = 0
    let window     = stop - 2e-6
    meas tran ibuffer avg i(xbuf:avdd) from=$&window to=$&stop
    let ibuffer_ua = ibuffer*1e6
    echo "ibuffer_ua = $&ibuffer_ua"
  end

  setplot const
  let run = run + 1
end

* stuck start: failing value first, the run length
alterparam stuck = 1
alterparam kick_level = $&kick_level
alterparam pull_level = $&pull_level
reset
alter @vavdd[pwl] = [ 0 $&supply 1 $&supply ]
save avdd xbias:ibias#branch
tran 7.5n 30u 0 7.5n uic
let time_stuck_us = 30
if band_ok
  let current = i(xbias:ibias)
  let outside = abs(current - running) - 0.05*running
  let last    = length(outside) - 1
  if outside[last] le 0
    let enter = -1
    meas tran enter when outside=0 cross=LAST
    if enter ge 0
      let time_stuck_us = enter*1e6
    end
  end
end
echo "time_stuck_us = $&time_stuck_us"
.endc

.end
