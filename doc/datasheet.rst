.. ----------------------------------------------------------------------------
.. datasheet.rst: escrow-hold track-and-hold datasheet
.. ----------------------------------------------------------------------------

=======================================================
escrow-hold: 10-bit, 2 MS/s track-and-hold for SKY130
=======================================================

1. Description
==============

escrow-hold is the input track-and-hold of a 10-bit, 2 MS/s SAR ADC on a
SKY130 SoC. A CMOS transmission gate on 01v8 devices samples the input onto
a 1 pF cap_mim_m3_1, and a two-stage Miller OTA on g5v0d10v5 devices,
connected as a unity-gain buffer, drives the 2 pF SAR array. The hold step
is cancelled without trim. The switch is sized against a compensation
NMOS (MC) whose gate is HOLD and whose drain and source rise from VIN to VB
once both switches are off, so that the charges of the NMOS on one side and
of the PMOS and MC on the other are equal and opposite at 0.9 V (Setiabudi,
Tamura and Tanno, "A Simple Transistors Width Adjustment Method on CMOS
Transmission Gate Switch to Reduce Hold Error of S/H Circuit", Section II.D,
Algorithm 1). MC's charge is overlap charge of the same oxide as the NMOS, so
it follows the process and not the MIM corner. The NMOS gate is bootstrapped
to VIN + VB during track, where VB is a 1.8 V rail made from AVDD by a
bandgap and a buffer, and the core's local gates switch on VB behind a level
shifter, so neither the NMOS charge nor the turn-off timing follows DVDD.

A test mode, started by a small sequencer on TEST_EN, stretches the hold to
40 clocks and connects the buffer to the ATEST pad, so that a tester can
read the pedestal and the droop. A real-number SystemVerilog model of the
macro serves chip-level simulation.

The block diagram is shown below.

::

                DVDD domain (1.62-1.98 V)              |  AVDD domain (3.0-3.6 V)
                                                       |
    VIN --100R--+--[ switch pair + dummies ]--+ HOLD --|--[ buffer_ota ]--+---------- VOUT (2 pF)
                |   NGATE      PGATE     MC --+        |     ^  INN <-----+
                |     ^          ^          CH 1 pF    |     | IBIAS      +--[ test_mux ]-- ATEST
                | [ bootstrap ][ inverter ]   |        |  [ bias ]            ^
                |     ^  hold_core           VSS       |                      | TEST_MODE
                |     +------------------- VB 1.8 V ---|--[ boost_ref ]
    SAMPLE -----+--[ gate_driver ]<-- SEQ_TRACK, TEST_MODE <--[ sequencer ]<-- TEST_EN

2. Pins
=======

The pins of the macro are listed in the following table. The sequencer is a
separate digital block that drives SEQ_TRACK and TEST_MODE.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 18 46

   * - Pin
     - Direction
     - Domain
     - Range
     - Function
   * - VIN
     - input
     - analog
     - 0.5 to 1.3 V
     - Input, from a 100 ohm source
   * - VOUT
     - output
     - AVDD
     - 0.5 to 1.3 V
     - Buffered held value into the 2 pF SAR array
   * - ATEST
     - inout
     - AVDD
     - 0 V to AVDD
     - Test pad, carries VOUT in test mode and is open otherwise
   * - SAMPLE
     - input
     - DVDD
     - 0 V to DVDD
     - Track when high, hold when low. The hold edge is its falling edge.
   * - SEQ_TRACK
     - input
     - DVDD
     - 0 V to DVDD
     - Track signal from the sequencer in test mode
   * - TEST_MODE
     - input
     - DVDD
     - 0 V to DVDD
     - Selects SEQ_TRACK and connects ATEST
   * - DVDD
     - supply
     -
     - 1.62 to 1.98 V
     - Switch core and gate driver
   * - AVDD
     - supply
     -
     - 3.0 to 3.6 V
     - Buffer, bias, boost rail and test mux
   * - VSS
     - ground
     -
     - 0 V
     - One ground for both domains

3. Operating conditions
=======================

The macro is specified under the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - DVDD (V)
     - 1.62
     - 1.80
     - 1.98
   * - AVDD (V)
     - 3.0
     - 3.3
     - 3.6
   * - Junction temperature (C)
     - -40
     - 27
     - 125
   * - Input level (V)
     - 0.5
     -
     - 1.3
   * - Source impedance at VIN (ohm)
     -
     - 100
     -
   * - Sample rate (MS/s), SAMPLE high 250 ns and low 250 ns
     -
     - 2
     -
   * - Load at VOUT (pF)
     -
     - 2
     -
   * - Load at ATEST (pad, tester)
     -
     - 1 pF, 10 pF and 10 Mohm
     -

An input step must arrive at the start of the track phase. A step late in
the track phase is held in error, because the buffer is still slewing at the
hold edge and its input pair shares charge with the hold capacitor as it
settles.

The ratings in the following table must not be exceeded, with or without
power. The input limits keep the junctions of the core off, DVDD is the
oxide rating of its 01v8 devices, and AVDD is the highest level at which the
macro was simulated.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Min
     - Max
   * - DVDD (V)
     - -0.3
     - 1.98
   * - AVDD (V)
     - -0.3
     - 3.6
   * - VIN (V)
     - -0.3
     - DVDD + 0.3
   * - SAMPLE, SEQ_TRACK, TEST_MODE (V)
     - -0.3
     - DVDD + 0.3
   * - ATEST (V)
     - -0.3
     - AVDD + 0.3

The PMOS switch, its dummies and the bottom-plate gate MB4P sit with their
VIN diffusions in n-wells on DVDD. With DVDD at 0 V and AVDD up, a 1.3 V
source behind 100 ohm drives 2.7 to 3.5 mA into those wells and VIN is
clamped at 0.94 to 1.03 V (``power_sequence`` bench, section 4). DVDD must
therefore be up before VIN rises above 0.3 V, and VIN must return below
0.3 V before DVDD is removed. AVDD may come up before or after DVDD. While
DVDD is absent, the core's level shifter latches the hold state, so the
switch stays open and VB holds its level.

The characteristics are given at the five corners of the following table.
In this kit's libraries sf holds a fast NMOS and a slow PMOS, and fs the
reverse, so each skew corner sits at the supply and temperature ends that
push the hold step the same way as its skew.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 18 20

   * - Corner
     - Process
     - DVDD
     - AVDD
     - Temperature
     - res, cap
   * - typical
     - tt
     - 1.80 V
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - 3.0 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 3.6 V
     - 125 C
     - low
   * - sf_cold
     - sf
     - 1.98 V
     - 3.6 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 1.62 V
     - 3.0 V
     - 125 C
     - typical

4. Electrical characteristics
=============================

The figures in this section come from the CI run, ``bash .ci/run`` on a
fresh clone of commit 769a082 on 2026-12-26, which ran ``signoff run`` on
every configuration. Min and max are taken over the five corners of
section 3, and typ is the worst figure at the typical corner. The view
column says what was simulated. "Extracted" means that the drawn hold_core
was simulated from its capacitance extraction and the other blocks from
their schematics, and "schematic" means that no drawn block was in the run.
Hold steps, droops, settling errors and agreements are magnitudes. A limit
marked "own" is a design target of this macro, and the others are the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 7 14 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
   * - Hold step at 0.9 V
     - 0.020
     - 0.059
     - 0.336
     - mV
     - at most 1.5
     - extracted
   * - Hold step at 0.9 V, 10 mismatch samples at typical, sf_cold and
       fs_hot (worst: sf_cold, sample 4)
     - 0.007
     - 
     - 0.728
     - mV
     - at most 1.5
     - extracted
   * - Hold step at 0.5, 0.7, 0.9, 1.1 and 1.3 V (worst: sf_cold, 1.3 V)
     - 0.020
     - 2.343
     - 2.498
     - mV
     - at most 5
     - extracted
   * - Buffer output from its final value 150 ns after the hold edge, after
       a 0.8 V step at the start of track
     - 0.055
     - 0.086
     - 0.086
     - mV
     - at most 0.4
     - extracted
   * - Buffer phase margin into 2 pF, at 0.5, 0.9 and 1.3 V
     - 72.6
     - 80.7
     - 88.5
     - deg
     - at least 55
     - schematic
   * - SFDR, 64 coherent samples of a 0.8 Vpp 718.75 kHz sine
     - 74.97
     - 75.98
     - 80.20
     - dB
     - at least 60
     - extracted
   * - ENOB from the SINAD of the same samples, noise-free
     - 11.36
     - 12.31
     - 12.92
     - bit
     - at least 9
     - extracted
   * - Power from DVDD and AVDD, 2 MS/s, typical corner only
     - 
     - 0.637
     - 
     - mW
     - at most 1.5
     - extracted
   * - Droop over 20 us at 0.5, 0.9 and 1.3 V, fast_hot only
     - 0.509
     - 
     - 0.575
     - mV
     - at most 1
     - extracted
   * - First 0.9 V hold step after a 100 us track less a normal one,
       fast_hot and fs_hot only
     - 0.060
     - 
     - 0.062
     - mV
     - own, at most 0.3
     - extracted
   * - Tracking time constant, 100 ohm source, 0.5 to 1.3 V
     - 0.292
     - 0.352
     - 0.424
     - ns
     - own, at most 1.0
     - extracted
   * - Spread of the tracking time constant over the span
     - 0.009
     - 0.012
     - 0.024
     - ns
     - own, at most 0.3
     - extracted
   * - Bias start-up from AVDD at 90 %, 1 us and 100 us ramps
     - 0
     - 0.137
     - 0.517
     - us
     - at most 10
     - schematic
   * - Boost rail VB with the core as its load
     - 1.771
     - 1.789
     - 1.789
     - V
     - own, 1.764 to 1.836
     - extracted
   * - Boost rail start-up from AVDD at 90 %
     - 0
     - 4.41
     - 6.39
     - us
     - own, at most 10
     - extracted
   * - Largest VB over TOP (forward bias of MB2's drain)
     - 0.170
     - 0.189
     - 0.214
     - V
     - own, at most 0.3
     - extracted
   * - Lowest BOT (forward bias of the n+ diffusions on BOT)
     - -0.040
     - -0.033
     - -0.024
     - V
     - own, at least -0.3
     - extracted
   * - Test-mode pedestal at ATEST against the normal-mode hold step
     - 0.017
     - 0.029
     - 0.056
     - mV
     - at most 0.3
     - extracted
   * - Test-mode droop at ATEST against the normal-mode droop
     - 0
     - 0
     - 0.0005
     - mV
     - at most 0.3
     - extracted
   * - Held value of the model against the transistors, five levels
     - 0.001
     - 0.047
     - 0.068
     - mV
     - at most 0.3
     - model against extracted
   * - SFDR of the model, 1024 coherent samples (stretch row)
     - 70.97
     - 70.97
     - 74.23
     - dB
     - at least 70
     - model
   * - Largest oxide or junction voltage of a core device
     - 1.914
     - 1.920
     - 2.040
     - V
     - own, at most 1.98
     - extracted, not met

The stretch row of the 0.9 V hold step (at most 0.75 mV at every corner) is
met with the same figures as the first row. The start-up of the bias from
its zero-current state takes at most 0.28 us, and that of the boost rail
from zero current and from its false state at most 6.31 and 4.79 us
(slow_cold). The hold step is linear over the span, about -6 mV per volt of
VIN at every corner, because the compensation charge is proportional to VB
less VIN. That slope is a gain error of about 0.6 % and does not limit the
SFDR.

The 0.9 V hold step moves by -0.05 mV per volt of DVDD at typical and
-0.19 mV/V at ss and -40 C, and by 0.19 mV between passives low and high at
typical (``make sensitivity`` on commit d9f3af5). A track of up to 600 us
keeps the first hold step within 0.3 mV of a normal one at fast_hot and
fs_hot (copies of the long_track bench with longer tracks, design notes,
note 21). Longer tracks let NGATE sag by about 0.16 mV/us at fast_hot.

The following table gives the worst figure over the 28 crossings of the
operating box, the process and temperature ends by the DVDD ends (1.62 V
beside AVDD 3.0 V, 1.98 V beside AVDD 3.6 V) by the passives ends
(``make crossings`` on commit d9f3af5, extracted core). Mismatch ran at the
two worst crossings and the other benches at the four worst. The full table
is in the design review, section 3.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Parameter
     - Worst
     - Crossing
   * - Hold step at 0.9 V (mV)
     - 0.404
     - sf, -40 C, DVDD 1.98 V, AVDD 3.6 V, passives high
   * - Hold step at 0.9 V, 10 mismatch samples (mV)
     - 0.553
     - the same crossing, sample 5
   * - Hold step over 0.5 to 1.3 V (mV)
     - 2.891
     - ss, -40 C, DVDD 1.62 V, AVDD 3.0 V, passives low, 0.5 V
   * - Buffer phase margin into 2 pF (deg)
     - 72.3
     - fs, 125 C, DVDD 1.98 V, AVDD 3.6 V, passives low
   * - Buffer phase margin with the ATEST load (deg)
     - 47.8
     - fs, 125 C, DVDD 1.98 V, AVDD 3.6 V, passives low
   * - Bias start-up (us)
     - 0.46
     - sf, -40 C, DVDD 1.62 V, AVDD 3.0 V, passives high
   * - Boost rail VB (V)
     - 1.775
     - fs, 125 C, DVDD 1.62 V, AVDD 3.0 V, passives low
   * - Boost rail start-up, ramps and stuck starts (us)
     - 6.78
     - sf, -40 C, DVDD 1.62 V, AVDD 3.0 V, passives high
   * - Hold step after a 100 us track less a normal one (mV)
     - 0.060
     - fs, 125 C, DVDD 1.62 V, AVDD 3.0 V, passives low

ngspice devices are silent in transient, so none of the figures above
holds noise. An estimate is given in the following table: kT/C of the
1 pF hold capacitor, computed, and the buffer's output noise integrated
from 1 kHz to 10 GHz by ``.noise`` in ``benches/noise.sp``. The buffer
figures come from ``signoff sim`` of that bench at typical and fast_hot,
as ``make recorded`` runs it on commit d9f3af5, on the schematics of the
buffer and the bias. The sum is the root of the sum of squares.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Noise (uV rms)
     - kT/C
     - Buffer
     - Sum
   * - typical, 27 C
     - 64
     - 242
     - 251
   * - fast_hot, 125 C
     - 74
     - 276
     - 285

Against the 0.283 V rms of a 0.8 Vpp sine, the sum at typical limits the
SNR to about 61 dB.

5. Typical performance curves
=============================

The curves below were drawn by ``scripts/plots.tcl`` (``make plots``) from
its own runs, made once on 2026-12-26. Each plot names its bench, corner,
view and commit under the graph. The circuit did not change between that
commit and the CI run of section 4, and the curves agree with its figures
to 1 uV and 0.01 dB at the levels and corners that both ran.

.. figure:: plots/hold_step.png
   :width: 90 %

   Signed hold step at VOUT against the DC input, 17 levels from 0.5 to
   1.3 V, at the five corners (bench ``step_sweep``, extracted core).

.. figure:: plots/spectrum_typical.png
   :width: 90 %

   Spectrum of the 64 samples at typical (bench ``sampling``, extracted
   core).

.. figure:: plots/spectrum_worst.png
   :width: 90 %

   Spectrum of the 64 samples at slow_cold, the corner with the lowest
   SFDR (bench ``sampling``, extracted core).

.. figure:: plots/settling.png
   :width: 90 %

   Buffer output after a 0.5 to 1.3 V input step at the start of track, at
   typical (bench ``settle_wave``, extracted core).

6. Test mode
============

The sequencer runs on SAMPLE as its clock, and every register changes on the
falling edge of SAMPLE, so a test-mode hold edge falls on the same SAMPLE
transition as a normal one. Once TEST_EN is captured and synchronised,
TEST_MODE rises with SEQ_TRACK low, SEQ_TRACK rises one clock later, and the
cycle of 8 clocks of track and 40 clocks of hold repeats until TEST_EN
falls. TEST_EN low resets the sequencer at once, without a clock. The timing
is given in the following table, with the falling SAMPLE edge that captures
TEST_EN counted as edge 1.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Parameter
     - Value
   * - TEST_EN rising before the capturing falling edge of SAMPLE
     - at least 100 ns
   * - TEST_EN rising after the falling edge before it
     - at least 100 ns
   * - TEST_MODE rises
     - edge 3
   * - SEQ_TRACK rises
     - edge 4
   * - First test hold edge (SEQ_TRACK falls)
     - edge 12
   * - Track
     - 8 clocks (4 us)
   * - Hold
     - 40 clocks (20 us)
   * - TEST_EN falling to TEST_MODE and SEQ_TRACK low
     - asynchronous, no clock needed

In test mode the mux connects VOUT to ATEST. The pad and the tester load
ATEST with about 11 pF, so ATEST settles more slowly than VOUT, and it is
read 1 us after the hold edge. TEST_EN falls asynchronously, so the driver's
select can change in the middle of a track phase. The first sample after
TEST_EN falls is therefore not valid, and the second is.

7. Production test
==================

The tester plays the following procedure at DC inputs of 0.5, 0.9 and
1.3 V, with SAMPLE running at 2 MHz.

#. Raise TEST_EN within the window of section 6 and wait for the first test
   hold edge (edge 12).
#. In each test cycle, read ATEST three times: the tracked value 50 ns
   before the hold edge, the held value 1 us after it, and the late value
   19.9 us after it, inside the hold.
#. Reject the part when the tracked value is more than 10 mV from VIN.
#. Report the pedestal as the held value less the tracked value, and the
   droop as the late value less the held value.

``scripts/prodtest.tcl`` plays this procedure on the transistors, with the
sequencer RTL in the simulation, and compares its pedestal and droop with a
normal-mode run of the same circuit over the same windows. Their agreement
is given in section 4 (rows test_pedestal_agreement and
test_droop_agreement).

8. Real-number model
====================

``model/track_hold.sv`` is a real-number, timed SystemVerilog model of the
macro for chip-level simulation. It runs in Icarus Verilog (``iverilog
-g2012``). Its ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Port
     - Direction
     - Type
     - Function
   * - vin
     - input
     - real
     - VIN, in volts
   * - sample
     - input
     - logic
     - SAMPLE
   * - seq_track
     - input
     - logic
     - SEQ_TRACK
   * - test_mode
     - input
     - logic
     - TEST_MODE, which selects seq_track and connects atest
   * - vout
     - output
     - real
     - VOUT, in volts
   * - atest
     - output
     - real
     - ATEST in test mode. It reads 0 V while the mux is open, when other
       blocks own the pad.

The model follows the circuit's equations on a fixed integration step
(STEP, 0.25 ns). During track HOLD approaches VIN with the tracking time
constant. At a falling edge of the selected track signal, HOLD takes a
pedestal that is piecewise linear in the tracked level, with one hinge at
the level below which the PMOS no longer conducts,

   p(v) = PED_0V9 + PED_SLOPE (v - 0.9) + PED_BEND max(0, PED_KNEE - v).

The bootstrapped NMOS conducts over the whole span, so it has no hinge of
its own. In hold, HOLD drifts at a rate that is linear in the held level.
The buffer drives VOUT towards BUF_GAIN x HOLD + BUF_OFFSET through one pole
(BUF_TAU), with its rate of change limited to BUF_SLEW_UP and BUF_SLEW_DN.
In test mode ATEST follows VOUT through the mux and the pad, as one pole of
22 ns (2 kohm into 11 pF). That value is an estimate and is not fitted.

The parameters come from block simulations at the corner in use, made by
the command bench ``model`` (``scripts/model.tcl``). The gate driver, the
core and the boost rail, with the buffer as the load on HOLD, give the
pedestal at 0.5, 0.6, 0.8, 1.0, 1.2 and 1.3 V (HOLD 150 ns after the hold
edge less HOLD 10 ns before it), the tracking time constant from a 10 mV
step, and the droop over 5 us at 0.5, 0.9 and 1.3 V. The buffer with the
bias, the open mux and its loads gives the gain and the offset at the same
six levels, the slew rate over 10 to 50 % of a 0.8 V step in each
direction, and the pole from the 10 to 90 % rise of a 10 mV step. The bench
writes the fitted values into ``track_hold_params.svh`` in its run folder
(``build/signoff/escrow_hold/spec/model/CORNER/``), as a parameter list for
an instance::

    track_hold #(
    `include "track_hold_params.svh"
    ) macro (.vin(vin), .sample(sample), .seq_track(seq_track),
             .test_mode(test_mode), .vout(vout), .atest(atest));

The model is then compared with the whole macro on transistors at 0.5,
0.7, 0.9, 1.1 and 1.3 V, three of which were never fitted (row
model_agreement, at most 0.3 mV at every corner). The following table gives
the fitted parameters and the agreement at each corner.

The figures are from the model bench of the CI run of section 4. The
pedestal terms are in mV and mV/V, and the agreement is the largest of the
five levels.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - sf_cold
     - fs_hot
   * - TAU_TRACK (ns)
     - 0.343
     - 0.362
     - 0.332
     - 0.295
     - 0.411
   * - PED_0V9 (mV)
     - -0.101
     - -0.052
     - -0.048
     - -0.501
     - 0.155
   * - PED_SLOPE (mV/V)
     - -4.797
     - -4.370
     - -5.333
     - -4.982
     - -4.409
   * - PED_KNEE (V)
     - 0.895
     - 0.915
     - 0.866
     - 1.060
     - 0.872
   * - PED_BEND (mV/V)
     - 1.326
     - 1.172
     - 1.088
     - 1.183
     - 1.056
   * - DROOP_0V9 (uV/us)
     - 1.87
     - 0.82
     - -29.62
     - 0.82
     - -24.59
   * - BUF_GAIN
     - 1.000065
     - 1.000030
     - 1.000222
     - 1.000024
     - 1.000265
   * - BUF_OFFSET (mV)
     - -0.266
     - -0.140
     - -0.680
     - -0.143
     - -0.658
   * - Bandwidth, 1/(2 pi BUF_TAU) (MHz)
     - 40.3
     - 34.6
     - 44.5
     - 40.8
     - 39.5
   * - BUF_SLEW_UP (V/us)
     - 27.4
     - 17.4
     - 42.8
     - 21.9
     - 34.1
   * - BUF_SLEW_DN (V/us)
     - 37.6
     - 20.6
     - 60.3
     - 27.4
     - 48.3
   * - Agreement with the transistors (mV)
     - 0.046
     - 0.068
     - 0.052
     - 0.023
     - 0.059
   * - SFDR of 1024 samples (dB)
     - 71.0
     - 72.1
     - 72.8
     - 74.2
     - 73.0

The model holds no noise, no supply dependence within a corner, no
start-up, or the error of an input step late in the track phase. Before the
sequencer leaves reset, its select is unknown, and the model takes only a
change of the track signal from 1 to 0 as a hold edge.

9. Sequencer implementation
===========================

The sequencer (``rtl/sequencer.sv``) is placed and routed from the same RTL
by the stock OpenROAD flow of OpenROAD-flow-scripts on the sky130hd cells
(``flow/flow.tcl``, ``make flow``). The die is 60 um square. The flow
repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners, and the script then times the routed database at each
corner alone, with a 5 % derate on cells and nets and parasitics from
OpenRCX. The flow's own LVS target fails as installed, so the script stops
at the routed database and its reports, and no GDS or LVS of the sequencer
is made. The results are given in the following table.

The figures are from the flow bench of the CI run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow and fast corners (recovery of TEST_EN at
       the fast corner)
     - 99.79 ns
     - at least 0
   * - Worst hold slack, slow and fast corners (synchroniser, fast corner)
     - 0.128 ns
     - at least 0
   * - Detailed-routing violations
     - 0
     - 0

The self-checking testbench of the sequencer with the model
(``tb/sequencer_tb.sv``) ended with no failure, and the reset test
(``tb/sequencer_reset_tb.sv``) found no unknown output after reset, in the
same run. The planted hold counter that ends at 39 was caught in that run
as well, and gave 44 failures in a run of the testbench by hand.

10. Layout
==========

The switch pair with its dummies, the hold capacitor, the compensation
device MC and the final stages of the driver (the bootstrap, the level
shifter and the local gates on VB) form the drawn cell hold_core, written by
a Magic Tcl script (``layout/hold_core.tcl``, ``make layout``). The NMOS and
PMOS rows mirror each other about the HOLD wire, HOLD is shielded on both
sides and above, and the hold capacitor sits below with its top plate on
HOLD. MC sits right of the PMOS row, with its gate bar dropping to the top
plate of CH. Its width was refitted on the extracted view. The cell's
figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Size
     - 70.55 x 72.04 um
   * - Area
     - 5082.1 um2
   * - DRC (KLayout and Magic) and LVS
     - clean, matched
   * - Hold step at 0.9 V of the core alone, worst corner
     - 0.294 mV (fast_hot)

The figures are from ``signoff run signoff/hold_core.toml`` in the CI run
of section 4.

.. figure:: hold_core_layout.png
   :width: 90 %

   hold_core as drawn (``make layout-png``).

11. Limits not met
==================

The limits in the following table are not met. They stand in
``signoff/pending`` with their figures, and CI prints that list.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Row
     - Limit
     - Figure
     - Reason
   * - core_terminal_stress, core_terminal_stress_sampling (own)
     - at most 1.98 V
     - 2.040 V at sf_cold (CI run of section 4, extracted)
     - TRK overshoots a 1.98 V DVDD at its edges, and the level shifter's
       input MLN1 sees it from gate to source. Three attempts are recorded
       in the design notes (note 13).
