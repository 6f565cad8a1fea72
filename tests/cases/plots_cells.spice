* ----------------------------------------------------------------------------
* plots_cells.spice: head of the cells of a run on the extracted core
* ----------------------------------------------------------------------------

* The cells of bench step_sweep
* hold_core, extracted by Magic
.subckt hold_core VIN HOLD TRK TRKB DVDD VB VSS
.ends

* gate_driver
.subckt gate_driver SAMPLE SEQ_TRACK TEST_MODE TRK TRKB DVDD VSS
.ends
