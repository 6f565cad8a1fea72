# escrow-hold

escrow-hold is the input track-and-hold of a 10-bit, 2 MS/s SAR ADC on a SKY130 SoC. A CMOS transmission gate
on 01v8 devices samples the input onto a 1 pF cap_mim_m3_1, and a two-stage Miller OTA on g5v0d10v5 devices,
connected as a unity-gain buffer, drives the 2 pF SAR array. The hold step is cancelled without trim. The switch
is sized against a compensation NMOS (MC) whose gate is HOLD and whose drain and source rise from VIN to VB once
both switches are off, so that the charges of the NMOS on one side and of the PMOS and MC on the other are equal
and opposite at 0.9 V (Setiabudi, Tamura and Tanno, "A Simple Transistors Width Adjustment Method on CMOS
Transmission Gate Switch to Reduce Hold Error of S/H Circuit", Section II.D, Algorithm 1). MC's charge is overlap
charge of the NMOS's own oxide, so it does not follow the MIM corner. The NMOS gate is bootstrapped to VIN + VB
during track, where VB is a 1.8 V rail made from AVDD by a bandgap and a buffer (boost_ref), and the core's local
gates switch on VB behind a level shifter, so neither the NMOS charge nor the turn-off follows DVDD. The switch
core is drawn in Magic (`layout/`), and every row runs on its capacitance extraction.

```
             DVDD domain (1.62-1.98 V)              |  AVDD domain (3.0-3.6 V)
                                                    |
 VIN --100R--+--[ switch pair + dummies ]--+ HOLD --|--[ buffer_ota ]--+---------- VOUT (2 pF)
             |   NGATE      PGATE     MC --+        |     ^  INN <-----+
             |     ^          ^          CH 1 pF    |     | IBIAS      +--[ test_mux ]-- ATEST
             | [ bootstrap ][ inverter ]   |        |  [ bias ]            ^
             |     ^  hold_core           VSS       |                      | TEST_MODE (level-shifted)
             |     +------------------- VB 1.8 V ---|--[ boost_ref ]
 SAMPLE -----+--[ gate_driver ]<-- SEQ_TRACK, TEST_MODE <--[ sequencer ]<-- TEST_EN, clocked by SAMPLE
```

The macro's pins are listed in the table below. The test sequencer (`rtl/`) is a separate digital block that
drives SEQ_TRACK and TEST_MODE.

| Pin | Direction | Domain | Range | Function |
|---|---|---|---|---|
| VIN | input | analog | 0.5 to 1.3 V | Input, from a 100 ohm source |
| VOUT | output | AVDD | 0.5 to 1.3 V | Buffered held value into the 2 pF SAR array |
| ATEST | inout | AVDD | 0 V to AVDD | Test pad; carries VOUT in test mode and is held off otherwise |
| SAMPLE | input | DVDD | 0 V to DVDD | Track when high, hold when low; the hold edge is its falling edge |
| SEQ_TRACK | input | DVDD | 0 V to DVDD | Track signal from the sequencer in test mode |
| TEST_MODE | input | DVDD | 0 V to DVDD | Selects SEQ_TRACK and connects ATEST |
| DVDD | supply | | 1.62 to 1.98 V | Switch core and gate driver |
| AVDD | supply | | 3.0 to 3.6 V | Buffer, bias, boost rail and test mux |
| VSS | ground | | 0 V | One ground for both domains |

## 1. Results

The table below gives the worst figure of each row over the five locked corners, from `bash .ci/run` on a fresh
clone of commit 769a082 on 2026-12-26 (`signoff run signoff/escrow_hold.toml` ended in SIGNOFF OPEN, and the whole
run took 23 min 8 s). Rows marked "extracted" ran with the capacitance extraction of the drawn hold_core and the
other blocks' schematic netlists; rows marked "schematic" ran on blocks that are not drawn. The drawn core alone
passes its own configuration in the same run, `signoff/hold_core.toml` (DRC, LVS, extraction, area 5082 um2,
0.9 V step of the core alone at most 0.29 mV at fast_hot).

| Row | Limit | Worst figure | At | View | Status |
|---|---|---|---|---|---|
| hold_step_0v9 | at most 1.5 mV | 0.336 mV | sf_cold | extracted | met |
| hold_step_0v9_mismatch | at most 1.5 mV | 0.728 mV | sf_cold, sample 4 of 10 | extracted | met |
| hold_step_span | at most 5 mV | 2.498 mV | sf_cold | extracted | met |
| hold_step_0v9_stretch (stretch) | at most 0.75 mV | 0.336 mV | sf_cold | extracted | met |
| buffer_settling | at most 0.4 mV | 0.086 mV | typical | extracted | met |
| buffer_phase_margin | at least 55 deg | 72.6 deg | fast_hot | schematic | met |
| sfdr | at least 60 dB | 74.97 dB | slow_cold | extracted | met |
| function_typical (ENOB) | at least 9 bit | 12.31 bit | typical | extracted | met |
| function (ENOB) | at least 9 bit | 11.36 bit | slow_cold | extracted | met |
| power | at most 1.5 mW | 0.637 mW | typical | extracted | met |
| droop | at most 1 mV | 0.575 mV | fast_hot | extracted | met |
| bias_startup | at most 10 us | 0.517 us | slow_cold | schematic | met |
| test_pedestal_agreement | at most 0.3 mV | 0.056 mV | slow_cold | extracted | met |
| test_droop_agreement | at most 0.3 mV | 0.0005 mV | fs_hot | extracted | met |
| hold_step_long_track (own row) | at most 0.3 mV | 0.062 mV | fs_hot | extracted | met |
| junction_vb_over_top (own row) | at most 0.3 V | 0.214 V | fast_hot | extracted | met |
| junction_bot_low (own row) | at least -0.3 V | -0.040 V | fs_hot | extracted | met |
| core_terminal_stress (own row) | at most 1.98 V | 2.040 V | sf_cold | extracted | missed, pending |
| core_terminal_stress_sampling (own row) | at most 1.98 V | 2.040 V | sf_cold | extracted | missed, pending |
| tracking_time_constant (own row) | at most 1.0 ns | 0.424 ns | fs_hot | extracted | met |
| tracking_spread (own row) | at most 0.3 ns | 0.024 ns | slow_cold | extracted | met |
| sizing_fit_agreement (own row) | at most 0.2 mV | 0.017 mV | slow_cold | extracted | met |
| bias_startup_stuck (own row) | at most 10 us | 0.277 us | slow_cold | schematic | met |
| boost_level (own row) | 1.764 to 1.836 V | 1.771 V | fs_hot | extracted | met |
| boost_peak (own row) | at most 1.95 V | 1.802 V | typical | extracted | met |
| boost_startup (own row) | at most 10 us | 6.39 us | slow_cold | extracted | met |
| boost_startup_stuck (own row) | at most 10 us | 6.31 us | slow_cold | extracted | met |
| boost_startup_false (own row) | at most 10 us | 4.79 us | slow_cold | extracted | met |
| boost_phase_margin (own row) | at least 45 deg | 73.8 deg | sf_cold | extracted | met |
| model_agreement | at most 0.3 mV | 0.068 mV | slow_cold | model against extracted | met |
| model_sfdr_1024 (stretch) | at least 70 dB | 70.97 dB | typical | model | met |
| sequencer_bench | no failure | 0 | no corner | RTL and model | met |
| sequencer_reset | no unknown output | 0 | no corner | RTL | met |
| flow_setup_slack | at least 0 ns | 99.79 ns | slow and fast Liberty, 5 % derate | routed sequencer | met |
| flow_hold_slack | at least 0 ns | 0.128 ns | slow and fast Liberty, 5 % derate | routed sequencer | met |
| flow_drc_violations | none | 0 | | routed sequencer | met |

The nine planted faults of the configuration were each caught in the same run, and the planted dummy gate on HOLD
was caught by LVS in `signoff/hold_core.toml`. Over the 28 crossings of the operating box (`make crossings` on
commit d9f3af5, design review, section 3), the 0.9 V step stays within 0.404 mV (sf, -40 C, DVDD 1.98 V, passives
high), the worst of 10 mismatch samples at the two worst crossings is 0.553 mV, and every row of the other benches
is met at the four worst crossings. The 0.9 V step moves by -0.05 mV per volt of DVDD at typical and -0.19 mV/V at
ss and -40 C, and by 0.19 mV between passives low and high at typical (`make sensitivity` on commit d9f3af5).

The rows that are not met are listed in `signoff/pending`, which `make test` prints. The datasheet,
`doc/datasheet.rst`, gives the characteristics over the corners and the crossings, the ratings and power
sequencing, the test mode, the model and the layout.

## 2. Usage

The project needs the tools on the machine's PATH: ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog,
OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`, tclsh 8.6 with tcllib and tcltest, and `signoff`,
the project's sign-off command. The plots need gnuplot (Debian package gnuplot-nox). Only a run of `signoff` whose
last line is `SIGNOFF PASS` is signed off. The commands are listed in the table below.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the drawn core and the sequencer, then runs the sampling bench at the typical corner and prints SFDR, ENOB and power |
| `make layout` | Draws hold_core with Magic into `build/layout/` |
| `make layout-png` | Writes the picture of the drawn core, `doc/hold_core_layout.png` |
| `make sequencer` | Runs the sequencer's self-checking testbench and its reset test in Icarus |
| `make flow` | Places and routes the sequencer with the stock OpenROAD flow (sky130hd) and times it at the slow and fast corners |
| `make plots` | Runs the benches behind the datasheet's plots and writes them into `doc/plots/` |
| `make test` | Runs every tcltest suite, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make accuracy` | Reruns the typical pedestal bench at reltol 1e-6 and fails if step_0v9_mv moves by more than 20 uV |
| `make recorded` | Runs the unpowered-mux, power-sequence and noise benches, which are kept out of CI; their results are recorded in the design review, section 3 |
| `make crossings` | Runs the pedestal bench at the 28 crossings of `benches/crossings.toml`, mismatch at the two worst and each block's shortest other bench at the four worst, outside CI; the results are in the design review, section 3 |
| `make sensitivity` | Runs the pedestal bench at the DVDD and passives ends of `benches/sensitivity.toml`, for the DVDD slope and cap-corner spread of the hold step |

`.ci/run` installs the Debian packages that the checks use and runs `make test`.

## 3. Layout of the project

The folders are listed in the table below.

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: hold_core, gate_driver, buffer_ota, bias, test_mux, boost_ref |
| `layout/` | Magic Tcl script that draws hold_core, and the script for its picture |
| `spice/` | `track_hold.spice`, the hand-written top level with estimated wire loads |
| `benches/` | ngspice testbenches, one per figure group, the macro harness `macro.inc` and the production-test template |
| `scripts/` | Tcl measurements, the sizing, production-test and model-fit scripts, and the plot script |
| `rtl/` | The test sequencer |
| `model/` | The real-number SystemVerilog model of the macro |
| `tb/` | SystemVerilog testbenches of the sequencer and of the model |
| `flow/` | OpenROAD flow configuration, constraints and script of the sequencer |
| `tests/` | tcltest suites, `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes, the plots and the layout picture |
