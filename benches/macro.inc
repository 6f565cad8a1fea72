* ----------------------------------------------------------------------------
* macro.inc: supplies, source impedances and loads of the macro
* ----------------------------------------------------------------------------

.include $ROOT/spice/track_hold.spice

* supplies
vdvdd dvdd 0 {vdd}
vavdd avdd 0 {avdd}

* source impedances
rvin    vin_src       vin       100
rsample sample_src    sample    500
rseq    seq_track_src seq_track 500
rmode   test_mode_src test_mode 500

* macro
xdut vin vout atest sample seq_track test_mode dvdd avdd 0 track_hold

* boost reference started
* The operating point holds boost_ref in its running state, so that VB is up
* before the first reading: with a mismatch draw the plain operating point
* can settle in a half-started state that takes 2 us to leave. Its own bench
* shows the start-up from a supply ramp and from that state.
.ic v(xdut.xboost.kick)=0 v(xdut.xboost.kickb)={avdd} v(xdut.xboost.pg)={avdd - 1.23}
+ v(xdut.xboost.o1)=0.92 v(xdut.xboost.vref)=1.8 v(xdut.vb)=1.8
