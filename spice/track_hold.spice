* ----------------------------------------------------------------------------
* track_hold.spice: top level of the escrow-hold track-and-hold
* ----------------------------------------------------------------------------

.subckt track_hold VIN VOUT ATEST SAMPLE SEQ_TRACK TEST_MODE DVDD AVDD VSS

* blocks
xdriver SAMPLE SEQ_TRACK TEST_MODE TRK TRKB DVDD VSS         gate_driver
xcore   VIN HOLD TRK TRKB DVDD VB VSS                         hold_core
xboost  VB AVDD VSS                                           boost_ref
xbuffer HOLD VOUT VOUT IBIAS AVDD VSS                         buffer_ota
xbias   IBIAS AVDD VSS                                        bias
xmux    VOUT ATEST TEST_MODE DVDD AVDD VSS                    test_mux

* estimated wire loads between the blocks
* The drawn core carries its own wiring. HOLD crosses from the core to the
* buffer input, so its wire is kept short and shielded; 8 fF is about 60 um
* of met2 over a grounded shield.
cw_vin   VIN   VSS 20f
cw_hold  HOLD  VSS 8f
cw_trk   TRK   VSS 6f
cw_trkb  TRKB  VSS 6f
cw_ibias IBIAS VSS 5f
cw_vb    VB    VSS 5f
cw_vout  VOUT  VSS 15f

.ends track_hold
