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

* loads: SAR array, pad and tester
cload   vout  0 2p
cpad    atest 0 1p
ctester atest 0 10p
rtester atest 0 10meg

* macro
xdut vin vout atest sample seq_track test_mode dvdd avdd 0 track_hold
