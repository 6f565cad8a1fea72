stability: buffer loop gain at three input levels into the SAR array
* ----------------------------------------------------------------------------
* stability.sp: buffer loop gain and phase margin, loop broken for AC
* ----------------------------------------------------------------------------

* supplies
vavdd avdd 0 {avdd}

* input through the source impedance
vvin vin_src 0 dc 0.9
rvin vin_src inp 100

* bias and buffer
xbias ibias avdd 0 bias
xbuf  inp inn out ibias avdd 0 buffer_ota

* load: SAR array
cload out 0 2p

* loop break
* The inductor closes the loop at DC and opens it for AC, and the capacitor
* drives the inverting input from the AC source, so the loop gain is
* -v(out)/v(inn).
lbreak out  inn    1e9
cbreak inn  ac_src 1e9
vac    ac_src 0    dc 0 ac 1

* the same loop with the ATEST load behind the test mux
vdvdd    dvdd          0         {vdd}
vmode    test_mode_src 0         {vdd}
rmode    test_mode_src test_mode 500
rvin2    vin_src       inp2      100
xbias2   ibias2 avdd 0 bias
xbuf2    inp2 inn2 out2 ibias2 avdd 0 buffer_ota
xmux     out2 atest test_mode dvdd avdd 0 test_mux
cload2   out2  0 2p
cpad     atest 0 1p
ctester  atest 0 10p
rtester  atest 0 10meg
lbreak2  out2 inn2   1e9
cbreak2  inn2 ac_src 1e9

.control
set num_threads=1
save out inn out2 inn2

foreach level 0.5 0.9 1.3
  alter vvin dc = $level
  ac dec 50 0.1 1g

  let loop      = -v(out)/v(inn)
  let loop_db   = db(loop)
  let margin    = 180 + cph(loop)*180/pi

  * failing values first
  let gain_db           = -999
  let ugf_mhz           = 0
  let phase_margin_deg  = -999
  let ugf               = 0
  let pm                = -999

  * A loop gain that is not positive at DC (wrong sign or no gain) keeps
  * every figure failing. The margin is read at the last 0 dB crossing.
  let gain_db = loop_db[0]
  if real(loop[0]) gt 0
    if gain_db gt 0
      meas ac ugf when loop_db=0 cross=LAST
      meas ac pm  find margin at=ugf
      let ugf_mhz          = ugf/1e6
      let phase_margin_deg = pm
    end
  end

  * with the ATEST load
  let loop2      = -v(out2)/v(inn2)
  let loop2_db   = db(loop2)
  let margin2    = 180 + cph(loop2)*180/pi
  let phase_margin_test_deg = -999
  let ugf2 = 0
  let pm2 = -999
  if real(loop2[0]) gt 0
    if loop2_db[0] gt 0
      meas ac ugf2 when loop2_db=0 cross=LAST
      meas ac pm2  find margin2 at=ugf2
      let phase_margin_test_deg = pm2
    end
  end

  echo "input_v = $level"
  echo "gain_db = $&gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "phase_margin_test_deg = $&phase_margin_test_deg"
  destroy all
end
.endc

.end
