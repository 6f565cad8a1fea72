noise: output noise of the buffer for the datasheet's estimate
* ----------------------------------------------------------------------------
* noise.sp: buffer output noise from .noise, unity gain, into 2 pF
* ----------------------------------------------------------------------------

* ngspice devices are silent in transient, so the datasheet adds this
* estimate and kT/C of the hold capacitor to the transient figures.

* supplies
vavdd avdd 0 {avdd}

* held sample on CH, with the switch open
vhold inp 0 dc 0.9 ac 1

* bias and buffer
xbias ibias avdd 0 bias
xbuf  inp vout vout ibias avdd 0 buffer_ota
cload vout 0 2p

.control
set num_threads=1
noise v(vout) vhold dec 20 1k 10g
setplot noise2
let total = onoise_total
let total_uv = total*1e6
echo "buffer_noise_uv = $&total_uv"
.endc

.end
