.. ----------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=========================
escrow-hold design review
=========================

1. Findings on the plan
=======================

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below names its failing case, its
severity, the fix that went into the design, and the test or run that covers
it. A finding whose run does not exist yet names the later run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain transmission gate has a dead band near 0.9 V at slow_cold and
       sf_cold, so the time constant reaches 4 to 300 ns at mid-code.
     - serious
     - The NMOS gate is bootstrapped in track, first to VIN + DVDD and now to
       VIN + VB (C4). The sizing takes the NMOS swing as VIN + VB.
     - ``tracking`` bench (tau_ns at 17 levels) at every corner in CI; ``sampling``
       at slow_cold and sf_cold.
   * - R2
     - The kit's NMOS overlap capacitance is about three times the PMOS one,
       so the balance does not give Wn near Wp, and a plain gate misses the
       SFDR row.
     - serious
     - Budgets re-derived as a power sum. The PMOS is a standard-VT device
       (a low-VT PMOS spread the step over the skew corners, design notes,
       note 2), and a compensation capacitor CC carries the charge that the
       widths alone cannot balance within the span (design notes, note 9).
     - ``pedestal`` and ``sampling`` at every corner.
   * - R3
     - sf and fs were paired with the supply ends that offset their skew, so
       the worst hold step (fs, 1.62 V, 125 C) was never run.
     - serious
     - Corners re-paired in the locked limits.
     - ``pedestal`` at sf_cold and fs_hot in CI.
   * - R4
     - The late test-mode reading at hold edge + 20.15 us fell into the next
       track phase, so the test droop read the pedestal.
     - serious
     - Readings at the last clock of track, 1 us and 19.9 us after the hold
       edge, with the normal-mode reference over the same windows.
     - ``tests/prodtest.test`` on a synthetic ATEST record, ``prodtest`` rows
       at every corner.
   * - R5
     - With the ATEST load the buffer had 36 to 48 degrees of phase margin
       and was still settling at 150 ns.
     - serious
     - The test-mode held value is read 1 us after the hold edge. The buffer
       targets 45 degrees with the ATEST load.
     - ``stability`` prints phase_margin_test_deg at every corner.
   * - R6
     - No bench told a held sample from a tracked one, so a driver that never
       opens the switch passed every row.
     - serious
     - Every bench moves the input by at least 100 mV in a hold after its last
       reading and prints figures only if VOUT stayed within 1 mV.
     - Fault ``driver_select_inverted`` must fail ``hold_step_0v9``;
       ``tests/holdcheck.test`` on held and tracked records.
   * - R7
     - A start-up figure taken against the run's own end passes a beta
       multiplier stuck at zero current.
     - serious
     - The band comes from a forced start, and a run that never enters it
       prints the run length.
     - Fault ``bias_no_startup`` (the start-up device removed) must fail
       ``bias_startup`` in every CI run; its figures are in section 3.
   * - R8
     - ngspice's default reltol allows 0.9 mV at 0.9 V.
     - serious
     - reltol 1e-5, vntol 1e-7, abstol 1e-15 and chgtol 1e-18 in every
       transient bench.
     - ``make accuracy`` (section 3).
   * - R9
     - The two-run fit returns the zero crossing whatever CH or sign it
       carries, so a sign fault in the sizing went unseen.
     - serious
     - The tests check the recovered overlap lengths. The width fault
       exchanges a and b.
     - ``tests/sizing.test`` with the three patches in ``tests/faults``.
   * - R10
     - A quadratic pedestal model misses the kinked hold-step curve by up to
       0.4 mV.
     - serious
     - Piecewise-linear pedestal with one hinge at the PMOS cut-off, fitted
       at six levels. The bootstrapped NMOS does not cut off in the span, so
       it needs no hinge of its own. The buffer is modelled by gain, offset,
       slew and one pole.
     - ``model`` bench at every corner (row ``model_agreement`` at 0.5, 0.7,
       0.9, 1.1 and 1.3 V, none of them fitted). ``tests/model.test`` on a
       kinked curve with known coefficients, with two planted fit faults.
   * - R11
     - A beta multiplier on res_high_po spreads -42 % to +75 % over corners.
     - minor
     - Bias budget restated as -45 % to +75 %.
     - ``startup`` prints iref_ua at every corner.
   * - R12
     - The hold-step budget summed to 1.7 mV.
     - minor
     - Restated as corner spread plus layout and mismatch within 1.2 mV.
     - ``pedestal`` rows.
   * - R13
     - With AVDD up before DVDD the mux select is undefined and may join VOUT
       to a driven ATEST.
     - minor
     - The mux stays off while DVDD is absent.
     - Recorded run ``benches/mux_unpowered.sp`` (section 3).
   * - R14
     - TEST_EN falls asynchronously, so the first sample after test mode can
       be spoiled.
     - minor
     - The datasheet states that the first sample after TEST_EN falls is not
       valid.
     - ``sequencer`` bench: TEST_EN falls in track and in hold, with SAMPLE
       high and low. The outputs must fall at once, and the second normal
       sample after the exit is checked (row ``sequencer_bench``).

2. Cases from a second review
=============================

A second reading of the plan raised two more cases. They are entered below in
the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The bootstrapped NMOS gate rises to VIN + DVDD, so its gate-to-bulk
       voltage and, at the start of track after a full-span step, its
       gate-to-drain voltage exceed the 01v8 rating. The models do not break
       down, so no row would show it.
     - serious
     - The settle bench prints the worst terminal pair of every core device,
       and a row of the project's own holds it to 1.98 V. An isolated p-well
       on the bootstrap's bottom plate was tried and not kept (design notes,
       note 5). The bootstrap is now sequenced and its high-voltage parts are
       g5v0d10v5 devices (notes 10 to 12); what remains are excursions of
       the core's logic nodes above a 1.98 V DVDD (note 13).
     - ``settle`` prints core_stress_v and, for the thick-oxide devices,
       core_stress_hv_v at every corner; row ``core_terminal_stress``
       stays on the pending list.
   * - S2
     - The tester sees only TEST_EN, SAMPLE and ATEST, and an asynchronous
       TEST_EN makes the clock count to the first test hold uncertain by one
       clock, so the late reading could fall into the next track.
     - serious
     - The sequencer is clocked on the falling edge of SAMPLE, the normal
       hold edge. TEST_EN must rise at least 100 ns before the capturing
       falling edge and at least 100 ns after the one before. SEQ_TRACK then
       falls on the twelfth falling edge, counting the capturing edge as the
       first. The production-test script finds its windows from the TEST_EN
       and SAMPLE waveforms alone.
     - ``tests/prodtest.test`` checks the count against the RTL in Icarus,
       and the set-up and removal windows; ``prodtest`` rows at every corner.

3. Recorded runs
================

The runs below are not part of CI. Each was run once, and its result is
recorded here with the date and the design that it ran on. Runs without a
date of their own are from 2026-12-25.

R7, start-up device removed
   The patch of fault ``bias_no_startup`` applied to a copy of the design
   with the NGATE-sensing start-up (design notes, note 7), then ``signoff
   sim`` of the startup bench at typical, slow_cold and fast_hot. The bias
   never reached its band from a forced zero-current start at any of the
   three corners (time_stuck_us 30, the run length). From the supply ramps
   it stayed off at typical and slow_cold (time_us 130, the run length) and
   started by leakage at fast_hot (time_us 0 to 1.08). Rows
   ``bias_startup`` and ``bias_startup_stuck`` both fail at typical and
   slow_cold, so the fault is caught; CI runs it at every corner. With the
   start-up device in place, iref_ua is 6.79 at slow_cold and 15.6 at
   fast_hot (startup bench in the full ``signoff run``).

R8, ``make accuracy``
   Run on 2026-12-26 on commit 769a082. On the extracted core, the pedestal
   bench at typical with reltol 1e-5 gave step_0v9_mv 0.0585, and the same
   deck at reltol 1e-6 gave 0.0591: the figure moved by 0.0006 mV, within
   the script's 0.020 mV bound.

R13, ``benches/mux_unpowered.sp`` (``make recorded``)
   Run again on 2026-12-26 on commit d9f3af5 with the same figures.
   AVDD ramped up in 1 us and in 100 us, and held, with DVDD at 0 V and ATEST
   driven to AVDD. After the ramp the current through the mux was at most
   0.029 nA (fast_hot), which moves VOUT by at most 0.29 uV; AVDD drew
   2.4 nA at fast_hot. During the 1 us ramp the current peaked at 9.05 nA
   (fast_hot), moving VOUT by 91 uV at most while DVDD is still absent. The
   highest switch gate voltage in the mux was 1.01 V (slow_cold), against a
   3.0 to 3.6 V AVDD. Corners run: typical, slow_cold and fast_hot.

Miller capacitor at a tenth of its value (fault ``miller_cap_tenth``)
   CI catches the fault on ``buffer_phase_margin``, which fell to -0.91 deg
   at fast_hot (``signoff run --only faults``). The same patch was applied
   to the typical netlist and the model bench run on it by hand. The fitted
   closed-loop bandwidth moved from 40.28 to 73.43 MHz, the slew rates from
   27.4 to 37.9 V/us rising and from 37.6 to 81.0 V/us falling, and
   held_error_mv reached 0.544 mV, because the buffer still rings 150 ns
   after the hold edge. The clean figures are from ``signoff sim`` of the
   model bench at typical. At fast_hot the patched buffer oscillates, HOLD
   follows it by 4.8 mV, and the bench stops at its hold proof with no
   figure. That is why the fault entry judges phase margin and not the
   model's agreement, since a bench that stops is not a catch.

Sizing bench on the extracted core
   The sizing bench is now part of CI at every corner (row
   ``sizing_fit_agreement``). Run by hand before the width was redrawn, at
   typical, sf_cold and fs_hot with Wp 3 um and CC 1 x 1 um, it gave wn_um
   5.533, 5.838 and 5.388, and the steps at the drawn 5.4 um agreed with the
   fit within 0.003 mV. MN was redrawn at 5.6 um (design notes, note 15).

Crossings of the ranges (``make crossings``)
   Run on 2026-12-26 on commit d9f3af5, on the extracted core. The pedestal
   bench ran at the 28 crossings of ``benches/crossings.toml``: the process
   and temperature ends (ss, sf and ff at -40 C, ff, fs and ss at 125 C, tt
   at 27 C) by the DVDD ends (1.62 V beside AVDD 3.0 V, 1.98 V beside AVDD
   3.6 V) by the passives ends. The table below gives the 0.9 V step with its
   sign and the largest step over 0.5 to 1.3 V. Every crossing meets the
   1.5 mV row and the 0.75 mV stretch row, and the design target of 1.0 mV.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - 0.9 V step (mV)
        - Span (mV)
      * - ss_cold_dvdd_low_passives_low
        - +0.260
        - 2.891
      * - ss_cold_dvdd_low_passives_high
        - +0.036
        - 2.172
      * - ss_cold_dvdd_high_passives_low
        - +0.197
        - 2.869
      * - ss_cold_dvdd_high_passives_high
        - -0.028
        - 2.141
      * - sf_cold_dvdd_low_passives_low
        - -0.211
        - 2.579
      * - sf_cold_dvdd_low_passives_high
        - -0.380
        - 2.282
      * - sf_cold_dvdd_high_passives_low
        - -0.230
        - 2.647
      * - sf_cold_dvdd_high_passives_high
        - -0.404
        - 2.339
      * - ff_cold_dvdd_low_passives_low
        - -0.047
        - 2.809
      * - ff_cold_dvdd_low_passives_high
        - -0.239
        - 2.123
      * - ff_cold_dvdd_high_passives_low
        - -0.044
        - 2.791
      * - ff_cold_dvdd_high_passives_high
        - -0.247
        - 2.153
      * - ff_hot_dvdd_low_passives_low
        - -0.017
        - 2.495
      * - ff_hot_dvdd_low_passives_high
        - -0.167
        - 1.855
      * - ff_hot_dvdd_high_passives_low
        - -0.017
        - 2.489
      * - ff_hot_dvdd_high_passives_high
        - -0.180
        - 1.907
      * - fs_hot_dvdd_low_passives_low
        - +0.295
        - 2.680
      * - fs_hot_dvdd_low_passives_high
        - +0.113
        - 2.023
      * - fs_hot_dvdd_high_passives_low
        - +0.317
        - 2.700
      * - fs_hot_dvdd_high_passives_high
        - +0.115
        - 2.025
      * - ss_hot_dvdd_low_passives_low
        - +0.089
        - 2.527
      * - ss_hot_dvdd_low_passives_high
        - -0.072
        - 1.891
      * - ss_hot_dvdd_high_passives_low
        - +0.070
        - 2.523
      * - ss_hot_dvdd_high_passives_high
        - -0.101
        - 1.877
      * - tt_dvdd_low_passives_low
        - +0.054
        - 2.714
      * - tt_dvdd_low_passives_high
        - -0.129
        - 2.025
      * - tt_dvdd_high_passives_low
        - +0.046
        - 2.704
      * - tt_dvdd_high_passives_high
        - -0.147
        - 2.004

   Ten mismatch samples at the two worst crossings gave at most 0.553 mV
   (sf_cold_dvdd_high_passives_high, sample 5) and 0.529 mV
   (sf_cold_dvdd_low_passives_high, sample 5). At the four worst crossings
   (those two and fs_hot_dvdd_high_passives_low and
   fs_hot_dvdd_low_passives_low) every row of the other benches was met:
   buffer phase margin at least 72.3 deg, and 47.8 deg with the ATEST load
   (fs_hot_dvdd_high_passives_low), bias start-up at most 0.46 us, VB from
   1.775 to 1.781 V, boost start-up at most 6.78 us, and the long-track
   difference at most 0.060 mV. The keeper MSK was added after this run
   (commit 769a082). It moved the 0.9 V step at the five locked corners by
   at most 5 uV (``signoff sim`` of the pedestal bench before and after),
   and the crossings were not run again.

   The run of 2026-12-25 on the previous core missed the 1.5 mV row at ss,
   -40 C, DVDD 1.98 V with passives high (+1.536 mV), and the review of the
   drawn core found -1.865 and +1.722 mV at other crossings (section 6, D1).

D3, ``benches/power_sequence.sp`` (``make recorded``)
   Run on 2026-12-26 on commit d9f3af5 at typical, slow_cold and fast_hot.
   With DVDD held at 0 V and AVDD up, a 1.3 V source behind 100 ohm drives
   2.86, 2.68 and 3.54 mA into the DVDD wells and VIN is clamped at 1.014,
   1.033 and 0.946 V. At 0.9 V the current is 0.43 to 1.05 mA and at 0.5 V
   at most 0.017 mA. Dropping DVDD during a track gives the same figures.
   VB holds 1.79 to 1.80 V with DVDD absent, because the level shifter
   latches the hold state (design notes, note 25). With DVDD up the input
   draws at most 0.37 nA in hold (fast_hot).

Noise estimate (``make recorded``)
   Run on 2026-12-26 on commit d9f3af5. The buffer's output noise from
   ``.noise`` is 242 uV rms at typical and 276 uV rms at fast_hot, as
   before, since the buffer and the bias have not changed.

4. Review of the first cut
==========================

The first cut was reviewed at its landing by reading its netlists and
waveforms and by running single benches. Its findings and the answers of the
robust core are entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The bottom plate was grounded while still tied to VIN, so 0.5 mA flowed
       from VIN at every hold edge and the balance rested on the source
       resistance.
     - serious
     - VIN reaches the bottom plate through a transmission gate on TRK and
       TRKB in series with MB4, and MB1 grounds it one gate after TRK falls.
       The width was refitted on the switch charge alone.
     - ``settle`` prints vin_kick_mv at both hold edges; ``pedestal`` at
       every corner.
   * - C2
     - The core's inner nodes carried no parasitics.
     - serious
     - Estimates stood in the schematic until the core was drawn. Every row
       now runs on the extracted core.
     - Every bench on the extracted core; ``sizing`` on the extracted view.
   * - C3
     - Mismatch ran at typical only.
     - serious
     - The locked row runs at typical, fs_hot and sf_cold.
     - ``hold_step_0v9_mismatch``.
   * - C4
     - The NMOS boost followed DVDD, so the 0.9 V step did too.
     - serious
     - The bootstrap recharges from VB, a 1.8 V rail from AVDD (boost_ref).
       The compensation charge also swings VB.
     - ``pedestal`` at every corner; crossings of DVDD and temperature
       (section 3).
   * - C5
     - The narrow NMOS set the time constant at the bottom of the span, and
       with it SFDR at fs_hot.
     - serious
     - The NMOS is 5.6 um wide on a 1.8 V boost (design notes, note 15).
     - ``tracking`` rows and ``sampling`` at every corner.
   * - C6
     - The stress figure counted the wrong pair and missed excursions of up to
       2.4 V.
     - serious
     - The figure counts gate to source, gate to drain and drain to source at
       every instant, gate to body only without a channel, and both plates of
       each capacitor. The bootstrap is sequenced (design notes, notes 10 and
       11) and MB8 is a thick-oxide device (note 12).
     - ``core_terminal_stress`` over the settle bench and
       ``core_terminal_stress_sampling`` over the sampling record.
   * - C7
     - BOT fell to -0.43 V and TOP to 0.48 V under its recharge supply.
     - serious
     - The sequencing of C6. The layout holds the BOT devices in a VSS p+ ring
       and the bootstrap behind an n-well ring.
     - ``settle`` prints bot_min_v and vb_over_top_v.
   * - C8
     - A bias that fell into its zero-current state never recovered.
     - serious
     - A start-up that senses NGATE of the beta multiplier at all times
       (design notes, note 7).
     - ``bias_startup_stuck`` at every corner.
   * - C9
     - A layout mirrored about HOLD does not balance the coupling.
     - serious
     - HOLD is shielded on both sides and above, each switch gate carries a
       grounded strip between the HOLD and VIN columns (design notes, note
       14), and the width is refitted on the extracted view (note 15).
     - Extracted rows; ``sizing`` on the extracted view.
   * - C10
     - The NMOS turned off 46 to 90 ps before the PMOS.
     - minor
     - None. The order is printed.
     - ``settle`` prints turnoff_skew_ps.

5. Review of the robust core
============================

The change to the core and the new boost rail were reviewed before they were
built, by a reviewer who had only the specification, the plan and the
change. The reviewer worked cases on a reduced copy of the core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - CC hung on PGATE, which swings to DVDD, so the 0.9 V step rose by 2.9
       to 3.8 mV per volt of DVDD and the crossings of DVDD and temperature
       reached 1.9 mV.
     - serious
     - CC hangs on its own inverter on VB (design notes, note 9).
     - Crossings (section 3).
   * - V2
     - The 1 x 1 um MIM spreads by +31 % and -25 % over the cap corners
       against 12 % for CH, which moves the 0.9 V step by about 0.9 mV.
     - serious
     - None in that design. A smaller coupling needs a divider of larger
       MIMs and a reset switch. MC has since replaced CC (section 6, D1).
     - Crossings (section 3).
   * - V3
     - CC carries most of the charge that cancels the NMOS, so the width
       balance no longer carries the cancellation alone.
     - serious
     - The plan keeps a capacitor on the PMOS side for the case in which the
       widths alone cannot balance within the span. Without the hold-edge
       kick that case was met (design notes, note 9). Algorithm 1 sizes the
       NMOS against the PMOS and CC together.
     - ``sizing`` prints offset_mv, the share of CC at 0.9 V.
   * - V4
     - NCAS stopped below the NAND threshold at fs, -40 C and 1.62 V, so the
       bottom plate stayed grounded.
     - serious
     - A thick-oxide NMOS senses NGATE itself (design notes, note 11).
     - Crossings (section 3); ``pedestal`` at every corner.
   * - V5
     - The stress figures stood over 1.98 V.
     - serious
     - The boosted nodes were sequenced (notes 10 to 12). Excursions of the
       core's own logic nodes beyond a 1.98 V rail remain.
     - ``core_terminal_stress``, on the pending list with its figure.
   * - V6
     - At the start of track VIN was tied to VSS until XB fell.
     - minor
     - XB now falls once NGATE passes about 1 V, so the path lasts well under
       1 ns.
     - ``pedestal`` hold and track checks.
   * - V7
     - With VB absent, the PMOS junctions conducted into a well on VB.
     - minor
     - The switch PMOS and its dummies sit in a well on DVDD again.
     - None needed.
   * - V8
     - The load on VB differs between normal and test mode.
     - minor
     - boost_ref's output resistance keeps the shift small (section 3).
     - ``prodtest`` agreement rows.

6. Review of the drawn core
===========================

The drawn core, with the model, the sequencer and the datasheet, was reviewed
at its landing from a clean clone, by running the README's commands, single
benches and crossings of the ranges on a scratch copy. Its findings and the
answers of the present core are entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The 0.9 V step met the locked corners only because each paired a DVDD
       end with a passives end that cancelled it. Crossings reached -1.865 and
       +1.722 mV, through a turn-off timed by DVDD and the cap corner of CC.
     - serious
     - The local gates switch on VB behind a level shifter (design notes,
       note 19), and an NMOS overlap device on HOLD replaces CC (note 20).
     - ``make sensitivity`` (DVDD slope, cap spread); ``make crossings``
       (section 3); ``pedestal`` at every corner in CI.
   * - D2
     - NGATE sagged by 3.4 to 3.6 mV/us in a long track, so the first step
       after 100 us moved by 1.66 mV at fast_hot.
     - serious
     - MB8 is off in track and NCAS rests on VB (note 21). The datasheet
       gives 600 us as the longest track.
     - ``hold_step_long_track`` at fast_hot and fs_hot in CI.
   * - D3
     - With DVDD at 0 V the input loaded its source with 3.5 mA through the
       PMOS junctions in the DVDD wells.
     - serious
     - Absolute maximum ratings and a power-sequencing rule in the datasheet.
     - ``power_sequence`` (``make recorded``), section 3.
   * - D4
     - The macro benches loaded VOUT with its wire only.
     - serious
     - ``benches/macro.inc`` loads VOUT with the 2 pF SAR array and ATEST with
       the pad and tester.
     - Every macro row in CI.
   * - D5
     - ``make`` failed on a fresh clone.
     - serious
     - ``make`` builds the drawn core before its run.
     - CI runs ``make`` on its clean clone before ``make test``.
   * - D6
     - MB2's drain on VB was forward-biased into the TOP well by up to 0.46 V.
     - serious
     - CB is 16 um square (note 23).
     - ``junction_vb_over_top`` and ``junction_bot_low`` in CI.
   * - D7
     - The buffer's output noise is about the quantisation noise of a 10-bit
       step, and the ENOB rows are noise-free.
     - serious
     - Open. A quieter buffer and a noise row come with its drawing.
     - ``noise`` (``make recorded``).
   * - D8
     - The buffer's phase margin with the ATEST load falls to 46.5 deg at ss,
       -40 C with passives low.
     - minor
     - Kept in view for the buffer's drawing.
     - ``stability`` at the four worst crossings (section 3).
   * - D9
     - VB's mismatch moved the 0.9 V step far more than the switch's own.
     - serious
     - The step now moves by -0.93 mV per volt of VB (note 20).
     - ``hold_step_0v9_mismatch``; mismatch at the two worst crossings
       (section 3).
   * - D10
     - An input step late in track is held in error, for the cause given in
       the datasheet, section 3.
     - serious
     - Stated in the datasheet, sections 3 and 8.
     - No bench steps the input late.
