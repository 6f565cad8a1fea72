# escrow-hold

escrow-hold is the input track-and-hold of a 10-bit, 2 MS/s SAR ADC on a SKY130 SoC. A CMOS transmission gate
on 01v8 devices samples the input onto a 1 pF cap_mim_m3_1, and a two-stage Miller OTA on g5v0d10v5 devices,
connected as a unity-gain buffer, drives the 2 pF SAR array. The hold step is cancelled without trim by sizing
the NMOS and PMOS widths so that the charge each releases at the hold edge is equal and opposite at 0.9 V
(Setiabudi, Tamura and Tanno, "A Simple Transistors Width Adjustment Method on CMOS Transmission Gate Switch to
Reduce Hold Error of S/H Circuit", Section II.D, Algorithm 1). The NMOS gate is bootstrapped to VIN + DVDD
during track, so the switch conducts across the span at the slow and cold corners.

```
             DVDD domain (1.62-1.98 V)              |  AVDD domain (3.0-3.6 V)
                                                    |
 VIN --100R--+--[ switch pair + dummies ]--+ HOLD --|--[ buffer_ota ]--+---------- VOUT (2 pF)
             |   NGATE      PGATE          |        |     ^  INN <-----+
             |     ^          ^          CH 1 pF    |     | IBIAS      +--[ test_mux ]-- ATEST
             | [ bootstrap ][ inverter ]   |        |  [ bias ]            ^
             |     hold_core              VSS       |                      | TEST_MODE (level-shifted)
 SAMPLE -----+--[ gate_driver ]<-- SEQ_TRACK, TEST_MODE <--[ sequencer ]<-- TEST_EN, clocked by SAMPLE
```

## 1. Results

The table below holds the worst figure of each row over the five corners, from the `signoff run signoff/escrow_hold.toml` of 2026-12-25 (verdict SIGNOFF OPEN), which CI's `make test` repeats. Every figure
comes from the schematic netlists with estimated wire loads; no block is drawn yet, so the rows that the
specification sets on the extracted core are still open on that count.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| hold_step_0v9 | at most 1.5 mV | 1.320 mV | fs_hot | met |
| hold_step_0v9_mismatch | at most 1.5 mV | 0.294 mV | typical, 10 samples | met |
| hold_step_span | at most 5 mV | 3.381 mV | fs_hot | met |
| hold_step_0v9_stretch (stretch) | at most 0.75 mV | 1.320 mV | fs_hot | missed at sf_cold and fs_hot |
| buffer_settling | at most 0.4 mV | 0.010 mV | fs_hot | met |
| buffer_phase_margin | at least 55 deg | 72.6 deg | fast_hot | met |
| sfdr | at least 60 dB | 60.66 dB | fs_hot | met |
| function_typical (ENOB) | at least 9 bit | 10.54 bit | typical | met |
| function (ENOB) | at least 9 bit | 9.77 bit | fs_hot | met |
| power | at most 1.5 mW | 0.536 mW | typical | met |
| droop | at most 1 mV | 0.091 mV | fast_hot | met |
| bias_startup | at most 10 us | 0.148 us | slow_cold | met |
| bias_startup_stuck (own row) | at most 10 us | 0.368 us | slow_cold | met |
| test_pedestal_agreement | at most 0.3 mV | 0.079 mV | fast_hot | met |
| test_droop_agreement | at most 0.3 mV | 0.0001 mV | fs_hot | met |
| core_terminal_stress (own row) | at most 1.98 V | 3.140 V | sf_cold | missed, pending |
| tracking_time_constant (own row) | at most 1.0 ns | 1.172 ns | fs_hot | missed, pending |
| tracking_spread (own row) | at most 0.3 ns | 0.670 ns | fs_hot | missed, pending |
| model_agreement, model_sfdr_1024 | | not measured | | the model is not built yet |
| sequencer_bench, sequencer_reset | | not measured | | the sequencer bench is not built yet |
| flow_setup_slack, flow_hold_slack, flow_drc_violations | | not measured | | the sequencer flow is not built yet |

The phase margin with the ATEST load in test mode (phase_margin_test_deg, no row) is 46.9 to 60.9 deg over the
corners, lowest at fast_hot. The five planted faults of the configuration were each caught in the same run.

The rows that are not met, and the parts not yet built, are listed in `signoff/pending`, which `make test`
prints.

## 2. Usage

The project needs the tools on the machine's PATH: ngspice, xschem, Icarus Verilog, tclsh 8.6 with tcllib and
tcltest, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is
`SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | Builds the netlists and the sequencer, then runs the sampling bench at the typical corner and prints SFDR, ENOB and power |
| `make test` | Runs every tcltest suite, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make accuracy` | Reruns the typical pedestal bench at reltol 1e-6 and fails if step_0v9_mv moves by more than 20 uV |
| `make recorded` | Runs the benches kept out of CI (the unpowered mux and the sizing bench at every corner); their results are recorded in the design review, section 3 |

`.ci/run` installs the Debian packages that the checks use and runs `make test`.

## 3. Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: hold_core, gate_driver, buffer_ota, bias, test_mux |
| `spice/` | `track_hold.spice`, the hand-written top level with estimated wire loads |
| `benches/` | ngspice testbenches, one per figure group |
| `scripts/` | Tcl measurements, the sizing script and the production-test script |
| `rtl/` | The test sequencer |
| `tests/` | tcltest suites, `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design notes |
