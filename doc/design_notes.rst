.. ----------------------------------------------------------------------------
.. design_notes.rst: design failures met, with cause and fix
.. ----------------------------------------------------------------------------

========================
escrow-hold design notes
========================

Each note below records a failure met while designing, its cause and its fix.
The figures name the run that produced them.

1. Kinked hold step with a standard-VT PMOS
===========================================

A first core with a bootstrapped nfet_01v8 (W 2.5 um) and a pfet_01v8
(W 16 um, L 0.15 um) balanced the hold step near 0.9 V but gave -0.79 mV at
0.5 V and +4.18 mV at 1.3 V, a curvature of 2.86 mV and an estimated SFDR of
55 dB (scratch transient of the switch alone at typical, gate phases from
ideal sources, harmonics fitted to the step curve). The PMOS, with its bulk on
DVDD, has a threshold near 0.89 V, so it carries no channel charge below
mid-span and a growing one above. A pfet_01v8_lvt at L 0.35 um moved the kink
to the bottom of the span (estimated 65.6 dB in the same run).

2. Low-VT PMOS spread over the skew corners
===========================================

The low-VT PMOS sizes (Wn 1.24 to 2.0 um, Wp 4.6 to 7.4 um) moved the 0.9 V
step by 4.4 to 7.0 mV between sf_cold and fs_hot, which no width balance can
fit inside 1.5 mV, and the low-VT PMOS leaked at fs_hot (HOLD moved 0.3 to
0.6 mV within 75 ns of a 0.2 V input move). The cause is that the low-VT
channel charge depends on the process skew and the temperature far more than
the overlap charge does. The fix was to return to the standard-VT PMOS, sized
larger (Wn 1.6 um, Wp 11.73 um), and to let the curvature be set by the NMOS
and PMOS widths together. Across the five corners this gave 0.9 V steps from
-0.95 to +1.50 mV and a curvature of 0.53 mV at typical (scratch transients of
the switch and gate driver, transistor sections of the kit only, no passive
corners). The tracking time constant of this size reaches 1.24 ns at fs_hot
and 0.5 V, and its spread over the span is 0.41 to 0.76 ns, above the core
budget. That figure is printed by the ``tracking`` bench and remains open.

3. Hold step at fs_hot with the typical balance
===============================================

With Wn 1.59 um, the width that Algorithm 1 gives at typical for Wp 11.7 um
(sizing bench at typical), the pedestal bench gave 0.9 V steps of +0.05 mV at
typical, -0.87 mV at sf_cold and +1.62 mV at fs_hot, so fs_hot missed the
1.5 mV row, and the sampling bench gave 59.1 dB SFDR at fs_hot. The cause is
the PMOS threshold, which the sizing bench read as 1.16 V at sf_cold and
0.64 V at fs_hot: the PMOS channel charge at 0.9 V, and with it the balanced
width, moves from 0.93 um (sf_cold) to 3.65 um (fs_hot). The fix takes the
width at which the sizing bench's own steps at sf_cold and fs_hot are equal
and opposite. Its two runs per corner give -0.569 and -2.276 mV at sf_cold
and +2.568 and +1.736 mV at fs_hot for Wn 1.19 and 1.99 um, so the two lines
cross zero in sum at Wn 1.82 um. The typical step then sits near -0.3 mV.

4. Test-mode pedestal off by 0.26 mV
====================================

The first production-test run at typical read test-mode pedestals 0.26 mV
(0.5 and 0.9 V) and 0.49 mV (1.3 V) more positive than the normal-mode ones,
against the 0.3 mV agreement row. The bootstrapped NMOS gate sat 94 mV lower
during the first test track than in normal mode (2.48 V against 2.58 V at
0.9 V). The sequencer raised TEST_MODE and SEQ_TRACK together, 0.5 ns after a
falling SAMPLE edge, so the driver saw SAMPLE fall and then SEQ_TRACK rise.
The resulting 1 ns hold pulse in the middle of track pulled NGATE down, MB2
then drained the top plate of CB into DVDD, and CB was not recharged until
the hold that the tester reads. The sequencer now raises TEST_MODE with
SEQ_TRACK low and raises SEQ_TRACK one clock later, so the first test track
starts from a full hold.

5. Bootstrapped NMOS gate above the 01v8 rating
===============================================

The settle bench at sf_cold prints a worst core terminal pair of 3.149 V
against the 1.98 V rating: the gate of MN sits at VIN + DVDD in track while
its body is on VSS (core_gate_bulk_v 3.146 to 3.149 V). While HOLD catches
up with a full-span step, gate to HOLD also reaches 2.04 to 2.21 V
(core_gate_channel_v). Both figures are from ``signoff sim`` of the settle
bench at sf_cold on the schematic.

Attempt 1, not kept. MN, its dummies and the bootstrap NMOS devices were
moved into an isolated p-well over deep n-well with the well on BOT (VIN in
track, VSS in hold), and a delay of about 3 ns held PBOOT up until PMOS MP had
brought HOLD near VIN. Gate to body fell to 1.875 to 1.879 V at sf_cold, but
two new faults appeared:

* the delay chain's long pull-down device (L 8 um, gate on TRK) coupled the
  TRK edges into its output node, which swung from -0.64 V to 2.27 V, and
  the node between the two series PBOOT pull-down devices floated to
  -0.21 V in hold; the worst pair was 2.615 V (settle bench, sf_cold);
* the well falls from VIN to VSS at every hold edge, after MN is off, and
  the junction of the HOLD-side diffusion of MN to the well carries that step
  onto CH: the pedestal bench at typical gave a hold step of 1.020 mV at
  0.9 V and 1.327 mV at 1.3 V, against 0.271 and 0.878 mV for the design
  with the body on VSS, which misses the 0.75 mV test-mode hold step row.

The well step is the cause that rules the isolated well out for MN: any body
node that follows VIN in track must return to a fixed level in hold, and the
HOLD-side junction then moves the held charge by about VIN times 1 fF. The
row core_terminal_stress then stood at 3.149 V at sf_cold. Still to try at
that point: g5v0d10v5 devices for the parts of the bootstrap that see
VIN + DVDD, and a slower NGATE rise for the gate-to-HOLD transient. An
estimate, not a run, for MN itself as a g5v0d10v5 device: for a switch of
length L the product of its on resistance and its channel charge goes as
L squared over the mobility, so at the 0.5 um minimum length the switch
would need about eleven times the channel charge of the 0.15 um device for
the same tracking time constant, which the tracking rows already miss.
Other body arrangements for MN alone were reasoned through and not run: a
well left floating at the sampled level in hold forward-biases its VIN-side
junction when the input falls by more than about 0.5 V, and a well held at
VIN joins the moving input to HOLD through the same junction.

6. Test-mode pedestal off by 0.8 mV at fs_hot
=============================================

The first full sign-off run with the production-test bench at every corner
read, at fs_hot, test-mode pedestals 0.39, 0.81 and 1.80 mV more positive
than the normal-mode ones at 0.5, 0.9 and 1.3 V, against the 0.3 mV
agreement row (typical gave at most 0.008 mV). The bootstrapped NMOS gate
was 0.30 V lower at the test hold edge than at a normal one (2.075 against
2.376 V at 0.9 V): the test track lasts 4 us instead of 250 ns, and NGATE
sagged all through it. A 5 us track of hold_core alone at fs_hot and 0.9 V,
run by hand, gave a sag of 80 mV/us, and 0.95 mV/us with MB2 at L 0.5 um:
the leak was the off current of MB2, the PMOS that recharges CB from DVDD,
whose source sits on the boosted top plate 0.75 V above DVDD at 125 C with a
fast PMOS. MB2 is now 0.5 um long. The production-test bench then gave
pedestal differences of at most 0.018 mV at fs_hot and 0.005 mV at sf_cold
(``signoff sim`` of prodtest at each corner), and the pedestal bench gave
step_0v9_mv 1.320 at fs_hot (1.374 before) and 1.282 at sf_cold.

The same run also stopped at fs_hot on the production-test script's proof of
hold: the input step after the late reading was 100 mV at the source, and
the leakage drop across the 100 ohm source left 99.99 mV at VIN, under the
100 mV that the hold check asks for. The step is now 200 mV, as in the other
benches.

7. Bias stuck at zero current with AVDD up
==========================================

The first start-up of the bias cell was a PMOS (MS1) that fed NGATE while a
0.2 pF capacitor held its gate (KICK) low, with a mirror PMOS that charged the
capacitor once the reference ran. It started the beta multiplier from a
supply ramp and never again. Once KICK had reached AVDD, a reference that fell
to zero current stayed there: a start with AVDD up, KICK at AVDD and the beta
multiplier at zero current stayed at zero for the whole 30 us run at
slow_cold and fast_hot (startup bench with KICK set to AVDD in its stuck
start, run in a scratch copy at those two corners). The bench's own stuck
start had KICK at 0 V, which is a fresh power-on, so it missed the fault.

The start-up now senses NGATE at all times. MS2, one finger of MN1, holds
KICK low while the reference runs. When NGATE falls to zero, a weak pull-up
(MS3, 0.42/20 um, with its gate on NGATE and the diode MS4 above it) pulls
KICK high, and the injector MS1 (NMOS, 1/1 um) joins PGATE to NGATE until the
loop carries current. In the running state the gate of MS1 sits about 0.8 V
below its source, and MS1 carries less than 1e-18 A at every corner. The
pull-up branch then draws a standing current of 0.251 uA at fast_hot and
less at the other corners (operating point of the cell with the buffer as its
load, run by hand at each corner). The stuck start of the startup bench now
begins with KICK and PULLUP at their levels in the running operating point.

The startup bench gave the figures below at each corner (``signoff sim`` of
the startup bench, one run per corner). A ramp time of 0 means that the
current was inside its band before AVDD reached 90 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref_ua
     - time_us, 1 us ramp
     - time_us, 100 us ramp
     - time_stuck_us
     - Standing current (uA)
   * - typical
     - 10.06
     - 0.137
     - 0
     - 0.084
     - 0.035
   * - slow_cold
     - 6.79
     - 0.517
     - 0.461
     - 0.277
     - below 0.001
   * - fast_hot
     - 15.64
     - 0.107
     - 0
     - 0.069
     - 0.251
   * - sf_cold
     - 7.97
     - 0.123
     - 0
     - 0.099
     - 0.020
   * - fs_hot
     - 12.81
     - 0.141
     - 0
     - 0.157
     - 0.074

The lowest buffer phase margin over the three input levels is 88.4 deg at
slow_cold and 72.6 deg at fast_hot (``signoff sim`` of the stability bench). With MS1 removed by the
fault patch, the ramps at typical settled only after 27.8 and 25.5 us, the
ramps at slow_cold did not settle within the run, and the stuck start stayed at zero for
30 us at both corners (``signoff sim`` of the startup bench on a patched
copy).

8. Hold step without the bottom-plate kick
==========================================

With the bottom plate of the bootstrap capacitor opened from VIN before it is
grounded, the first-cut switch (Wn 1.82 um, Wp 11.7 um) gave 0.9 V hold steps
of +0.42 mV at typical, -0.25 mV at sf_cold and +2.11 mV at fs_hot, and its
1.3 V steps reached +5.2 mV at fs_hot. The first cut had met its rows only
because the bottom plate drew up to 0.5 mA from VIN at every hold edge, a dip
of 25 to 54 mV behind the 100 ohm source that HOLD followed until the PMOS
opened. The figures come from scratch transients of the whole macro with an
ideal 1.8 V source standing in for the boost rail, at the five corners.

9. Width balance alone cannot hold the span
===========================================

Without the kick, the PMOS carries all the charge that cancels the
bootstrapped NMOS. Its channel switches on near 0.9 V, so its charge bends
the step curve and follows temperature. Two width pairs sized for balance
gave, at the five corners (scratch transients as in note 8):

.. list-table::
   :header-rows: 1

   * - Wn, Wp (um)
     - 0.9 V step, coldest to hottest
     - largest step over the span
     - curvature q(0.5) + q(1.3) - 2 q(0.9)
   * - 2.4, 14
     - -0.53 to +2.77 mV
     - 6.7 mV (fast_hot)
     - 1.2 to 2.4 mV
   * - 3.0, 18
     - -0.60 to +3.66 mV
     - 8.7 mV (fast_hot)
     - 1.4 to 3.0 mV

No width centres a 3.3 mV spread inside the 1.5 mV row, and a curvature of
2 mV is a second harmonic near -58 dBc. A low-VT PMOS (pfet_01v8_lvt, L
0.35 um) moved the kink below the span at the hot corners only and widened
the spread to 3.2 mV. The fix is the fallback that the plan keeps for this
case: a small MIM capacitor (CC, 1 x 1 um) from a phase that rises at the
hold edge to HOLD, which Algorithm 1 counts with the PMOS. The PMOS is now
3 um wide and the NMOS 4.6 um.

A first version drove CC from PGATE, which swings to DVDD. It met the five
corners (0.9 V steps from -0.29 to +0.49 mV) only because the locked corners
pair the hot corners with 1.98 V: the step then rose by 2.9 to 3.8 mV per
volt of DVDD, and the crossings of DVDD and temperature reached 1.9 mV
(review of the robust core, V1). CC now hangs on its own inverter (CP) on
the boost rail, so its charge is CC times VB. The kit's 1 x 1 um MIM still
spreads by +31 % and -25 % over the cap corners against 12 % for CH, which
moves the 0.9 V step by about 0.9 mV between cap low and cap high (V2).

10. Top plate ahead of NGATE at the start of track
==================================================

A bottom plate fed from VIN through a transmission gate alone rose with the
track edge, before MB3 had joined NGATE to the top plate. TOP then stood
2.1 V above NGATE (MB2 gate to source, MB3 drain to source) at sf_cold, in
a scratch transient of that version of the core on the schematic. MB4,
gated by NGATE, is back in series with the transmission gate, so the bottom
plate rises only once NGATE is up.

11. Bottom plate released too early
===================================

With MB1 switched off by a plain inverter of TRK, the bottom plate floated
while NGATE took its charge from the top plate, and BOT fell to -0.38 V at
sf_cold in a scratch transient of that version on the schematic, which
forward-biases the n+ diffusions on BOT. MB1 now follows XB,
the NAND of TRK and a signal that NGATE is up. The first version took that
signal from NCAS, the node under the cascode, which stops a threshold below
DVDD: at fs and -40 C with DVDD 1.62 V it reached 0.71 V against a NAND
threshold of 0.76 to 0.85 V, and the bottom plate stayed grounded for the
whole track (V4, from the review's reduced copy of the core). A thick-oxide NMOS with its gate on NGATE now pulls a node
(SN) down once NGATE passes about 1 V, and SN is held high only while TRK is
low, so the sense draws no current in track.

12. Cascode under NGATE
=======================

NGATE reaches VIN + VB, 3.1 V, in track. A 01v8 cascode with its gate on
DVDD then saw 2.2 to 2.6 V from drain to source in a scratch transient of
that version on the schematic. MB8 is an nfet_g5v0d10v5,
which is rated for that, and the stress figure reports the thick-oxide
devices apart.

13. Logic nodes above a 1.98 V rail (open)
==========================================

With the bootstrap sequenced (notes 10 and 11) and the cascode and NGATE
sense on thick-oxide devices (note 12), no 01v8 device of the core sees
VIN + VB any more. The settle bench on the extracted core gave a worst pair
of 1.82 to 1.88 V at fs_hot, slow_cold and typical, but 2.05 V at fast_hot
and sf_cold, the two corners with DVDD at 1.98 V (CI run of 2026-12-25). A copy of the settle bench that
lists every pair above 1.98 V, run at those two corners, found 51 pairs on
21 devices at each corner, all on the core's own logic nodes and all within 75 mV
of the rail. TRK itself reaches 2.02 to 2.03 V, pushed above DVDD by the gate
overlap of the devices that it drives while NGATE and PBOOT swing, and SN
reaches 2.05 V. A node of a 1.98 V logic rail cannot stay under a 1.98 V
limit through any overshoot, so resizing the core does not meet the row at
those two corners. The three attempts are the isolated p-well of note 5, the sequenced bootstrap of notes 10 and 11, and the
thick-oxide devices of note 12. The row stays on the pending list with its
figure.

14. Input coupled onto HOLD in the drawn core
=============================================

The first drawing of the core carried 1.39 fF from VIN to HOLD in its
extraction. Over the long hold at the end of the sampling record, the output
then moved by 0.94 to 1.04 mV while the input moved by 680 mV, and at
fast_hot the sampling bench's own proof of hold (output under 1 mV for an
input move of at least 100 mV) failed (full sign-off run of 2026-12-25).
Most of the coupling sat inside the switch rows, where the HOLD drain column
faced the VIN source columns on li and metal1 across each gate, over the
full finger width. The diffusion contacts now stand 0.33 um off the gate,
each switch gate carries a grounded li and metal1 strip between the columns,
and VIN crosses HOLD on metal2 over a grounded metal1 bridge. The extraction
gives 0.047 fF from VIN to HOLD (Magic extraction of the redrawn core). The
larger HOLD drain adds about 1 to 2 fF of junction capacitance on HOLD, an
estimate from the drain area and not a run.

15. Width refitted on the extracted core
========================================

The sizing bench on the extracted core gave 0.9 V steps of +0.12 mV at
typical, +0.39 mV at sf_cold and -0.01 mV at fs_hot for the drawn NMOS width
of 5.4 um, with the fit within 0.003 mV of each simulated step. The widths
at which the fit puts the step at zero are 5.53, 5.84 and 5.39 um. The
steps at sf_cold and fs_hot are equal and opposite at 5.58 um, so MN was
redrawn at 5.6 um, with its dummies at 2.8 um to match a finger (sizing
bench at typical, sf_cold and fs_hot after the shields of note 14).

16. Boost reference resting at 40 % current
===========================================

In the full sign-off run of 2026-12-25 every bench at slow_cold, and three of
the ten mismatch samples of the pedestal bench at sf_cold, read VB far below
1.8 V: the tracking time constant was 65 ns at slow_cold and the SFDR 30 dB.
The operating point of boost_ref sat at VREF 0.73 V and VB 6 mV. At -40 C the
bandgap had a second operating point, in which the core ran at about 40 % of
its current, all of it through R1A and R1B with both PNPs off. A and B then
moved together, and the amplifier saw only its own offset. The start-up let
go near 0.7 V on VREF, below the VREF of about 1.1 V at which the PNPs begin
to conduct, and its half-on kick held that state. A nodeset towards the
running state did not remove it: 4 of the 10 samples still stuck (pedestal
bench at sf_cold with the nodeset in the macro harness).

The start-up now senses VREF through a tap at 0.75 VREF on RREF, with a weak,
long NMOS (MS3, 1/4 um) against a pull-up (MS2) whose drive fades as VREF
rises. The kick stays fully on until VREF reaches 1.21 to 1.34 V over the
corners and is fully off in the running state. A sweep of O1 from a forced
source found exactly one operating point in 81 runs over the five corners and
mismatch seeds, and one at every amplifier offset from -30 to +30 mV at
sf_cold and slow_cold (scratch benches of boost_ref with the core as its
load). No bench forces the operating point of boost_ref any more. The boost
bench starts a third run from the false state, which reaches VB within 1 %
in 1.8 to 4.3 us (boost bench at the five corners).

The bandgap amplifier's offset also moves VB. Over the ten mismatch samples
of the pedestal bench, VB at the operating point spans 1.50 to 1.92 V, and
the 0.9 V hold step stays within 0.93 mV (pedestal bench at typical, sf_cold
and fs_hot). No row judges VB in mismatch.

17. Hold step following DVDD
============================

The boost rail made the NMOS channel charge independent of DVDD, yet the
0.9 V step still moves by about +3.6 mV per volt of DVDD. At the crossings
of the ranges it moved from -1.419 mV at DVDD 1.62 V to -0.110 mV at DVDD
1.98 V (ss, -40 C, AVDD 3.0 V, passives low), and it reached +1.536 mV at
ss, -40 C, DVDD 1.98 V with passives high, against the 1.5 mV row (``make
crossings`` on the extracted core). The cap corner adds about 1.6 mV between
passives low and high through the spread of CC (review of the robust core,
V2).

A first attempt drove the PMOS gate inverter (MIP) from VB, as CC's
inverter already is, in a scratch copy of the schematic and the layout
(the copy's drawing had two metal2 spacing errors, which do not change its
capacitances). The step moved only to +1.472 mV and -1.405 mV at the two
crossings above (pedestal bench on the copy's extraction), so the PMOS gate
swing is not the main path. The remaining suspects are the timing of the
turn-off, which DVDD sets through the cascode gate of MB8 and the inverters
on TRK, and with it the share of the NMOS charge that the still-conducting
PMOS returns to VIN (turnoff_skew_ps of the settle bench). Note 19 isolates
that path and removes it, and note 20 removes the spread of CC.

18. Pedestal added at power-up by the model
===========================================

The first cut of the real-number model applied its pedestal on every
falling edge of the selected track signal. Before the sequencer leaves
reset, TEST_MODE and SEQ_TRACK are unknown, so the selected signal is
unknown too, and its first change to 0 counted as a hold edge. The model
then added one pedestal to a value that had never been tracked. No figure
showed it, because the sequencer bench runs the model at its default
parameters, whose pedestal is zero, and it was found by reading the model.
The model now takes only a change from 1 to 0 as a hold edge.

19. Turn-off timed by DVDD
==========================

At the hold edge, NGATE fell through MB9, whose gate X came from an inverter
on DVDD, and through the cascode MB8, whose gate sat on DVDD. PGATE also rose
from DVDD. CP rose from VB 150 to 250 ps before the NMOS turned off, so part of
CC's charge went back to VIN through the still-conducting NMOS, and a faster
NGATE fall at high DVDD left more of it on HOLD. At typical the PMOS turned off
383 ps after SAMPLE fell, CP crossed half of VB at 382 ps and the NMOS turned
off at 555 ps (scratch edge deck on the extracted core). The pedestal bench at
the corners of ``benches/sensitivity.toml`` gave a slope of +3.14 mV per volt
of DVDD at typical and +3.75 mV/V at ss and -40 C, with AVDD at 3.3 V (``signoff
sim`` of the pedestal bench on the previous core, with the 2 pF SAR load).

TRK and TRKB now enter a cross-coupled level shifter on VB (MLN1, MLN2, MLP1,
MLP2). Every local gate of the core (X, PGATE, XB, SN, UP, PBOOT and the
compensation node) switches on VB from its outputs, and MB8's gate follows X
(note 21). DVDD then sets only the delay of the level shifter, which every edge
shares. A PMOS on VB whose gate swings to DVDD does not turn off when VB is
above DVDD (VB reaches 1.92 V in mismatch against a DVDD of 1.62 V), which is
why no VB PMOS sees TRK directly.

The slope is now -0.05 mV/V at typical and -0.19 mV/V at ss and -40 C
(``make sensitivity`` on commit d9f3af5, 0.9 V steps of -0.051 and -0.070 mV
at typical and +0.133 and +0.064 mV at ss and -40 C, for DVDD 1.62 and
1.98 V).

20. Compensation charge that follows the oxide
==============================================

CC, the 1 x 1 um MIM, spreads by +31 % and -25 % over the cap corner. Its
charge does not scale with anything that it cancels, so the 0.9 V step moved
by 1.66 mV between passives low and high at typical (``signoff sim`` of the
pedestal bench at the corners of ``benches/sensitivity.toml`` on the previous
core). A larger MIM with a smaller swing does not help, because every MIM
spreads by at least its area term of about 11 %. Injecting the MIM charge only
once the NMOS is off removes the race of note 19 but not the spread, and it
gave 1.82 mV between the cap ends in a scratch copy of the extracted core.

CC is replaced by MC, an nfet_01v8 with its gate on HOLD and its drain and
source both on CY. MCV holds CY on VIN during track, and MCP1 and MCP2 pull it
to VB in hold once UP has fallen, that is once NGATE is down and both switches
are off. The gate of MC never rises above its diffusion, so MC never inverts
and the charge that it puts on HOLD is its overlap charge, 2 Cox Lov Wc (VB -
VIN). It has no cap corner, follows the same oxide and overlap as MN, and does
not race with the turn-off. The sizing bench counts it in Algorithm 1 with the
overlap length fitted for MN.

The charge falls as VIN rises, so the step now has a linear term of about
-6 mV per volt over the span (+2.67 mV at 0.5 V and -2.07 mV at 1.3 V at
typical). A linear pedestal is a gain error and does not reach the SFDR, and
the span row allows 5 mV. The step moves by -0.93 mV per volt of VB, against
+3.8 mV/V with CC (scratch copies of both extracted cores with a source of
+-0.1 V in series with the core's VB pin), so VB's offset in mismatch (note
16) moves the step by less than 0.2 mV.

MC was refitted on the extracted core to 10.64 um in four fingers, where the
largest steps of either sign over the 28 crossings of
``benches/crossings.toml`` are nearly equal and opposite (scratch runs of the
pedestal bench on the extracted core at two finger widths). The fit is
sensitive to the routing of CY. Adding three devices to the bootstrap row
(note 25) moved CY's track beside NGATE, its coupling to NGATE grew from 0.16
to 0.98 fF, and the step rose by 0.38 mV at every corner, because NGATE's
fall pulls CY below VIN after MCV has opened. MC was 11.88 um before that
redraw. The 0.9 V step now moves by 0.19 mV between passives low and high at
typical, +0.054 and -0.135 mV (``make sensitivity`` on commit d9f3af5).

21. NGATE sag in a long track
=============================

With MB8's gate on a rail, NGATE leaked away through MB8 and MB9 during a
long track, 3.0 mV/us at fast_hot and 0.9 V in a scratch copy of the
extracted core. After a 100 us track the first 0.9 V step was 1.42 mV above a
normal one at fast_hot (long_track bench on the same copy).

MB8's gate now follows X, so MB8 is off in track, and MB11 holds NCAS on VB
there, so MB8 sees -1.8 V from gate to source. MB8's gate alone left 0.96
mV/us and a difference of 0.52 mV, because NCAS rested at 0.11 V. A longer MB2
(1.5 um) changed nothing, because its off current was already 0.3 pA. The
inverter that drives X is 3 um and 1.5 um wide, so that NGATE still falls as
fast as with MB8 on VB: the NMOS turns off 560 ps after SAMPLE falls at
typical against 552 ps, 717 ps at slow_cold against 716 ps and 484 ps at
fast_hot against 469 ps (scratch edge deck). The sag is now 0.16 mV/us at
fast_hot.

The long_track bench gives at most 0.061 mV between the first and a normal
hold (fs_hot, ``signoff sim`` of the bench at the five corners). Copies of
the bench with longer tracks gave 0.142 mV after 300 us, 0.268 mV after 600
us and 0.434 mV after 1 ms at fast_hot, and 0.127, 0.227 and 0.358 mV at
fs_hot (scratch runs on the extracted core), so the row holds for tracks of
up to 600 us.

22. VB ripple from the local gates
==================================

With the local gates on VB, the core drew 0.36 pC from VB at each hold edge
and 0.19 pC at each track edge at typical (scratch run with a source in
series with each VB device). On the 10 pF CD, VB rippled by 35 mV at typical
and 44 mV at fast_hot, more than the 1 % band of the start-up rows, and
boost_startup read the full run (``signoff sim`` of the boost bench at
typical). boost_ref now has MDEC, 10 pF of thin-oxide gate under CD, which
VB's 1.84 V peak allows. The ripple is 17 to 21 mV and boost_startup at most
6.38 us (slow_cold), against 5.89 us before (``signoff sim`` of the boost
bench at the five corners). The extra load of 1.1 to 1.9 uA through the
buffer's 10 kohm lowers VB to 1.773 V at fs_hot, inside the 1.764 V bound of
boost_level.

23. TOP under VB at the hold edge
=================================

CB gives part of its charge to NGATE (about 31 fF) at every track start, so
the plate voltage is below VB when BOT is grounded at the hold edge, and TOP
falls to 0.42 V under VB at 1.3 V and typical. MB2's p+ drain on VB is then
forward-biased into the TOP well: 0.38 V at typical (settle bench). CB is now
16 um square (520 fF). The junction rows give at most 0.213 V for VB over TOP
(fast_hot) and -0.043 V for the lowest BOT (fs_hot) (``signoff sim`` of the
settle bench at the five corners). The higher NGATE moved the 0.9 V step by
-1.4 mV, and MC was refitted (note 20).

24. Buffer offset in the track check
====================================

The pedestal bench held VOUT within 10 mV of VIN at every hold edge as its
proof of tracking. Mismatch sample 7 gave a buffer offset of 12.9 mV at all
three mismatch corners, and the bench printed no figure. The buffer alone
gave an offset of 3 mV rms over 60 seeds at typical (scratch operating point
of bias and buffer), so 13 mV is a tail case and not a fault. The check now
holds the offset at every edge within 10 mV of the offset at 0.5 V, and below
50 mV. A switch that never closes, or a dead buffer, still moves the offset
by the 200 mV between levels.

25. Level shifter without DVDD
==============================

With DVDD at 0 V and AVDD up, TRK and TRKB are both low, so neither side of the
level shifter is pulled down. Its outputs rested near 0.7 V, every local gate
on VB drew current through both of its devices, and the core took about
12 uA from VB, which sagged to 1.48 V at typical (power_sequence bench and a
scratch copy of it with a source in series with each VB device). MDP and MDN
now invert DVDD onto DLOW on VB, and MLK pulls TRKV down while DLOW is high,
so the shifter latches the hold state and the switch stays open. VB then
holds 1.79 to 1.80 V with DVDD absent (scratch copy of the power_sequence
bench at typical, slow_cold and fast_hot). MDP is 1 um long because its gate
sits on DVDD, up to 0.3 V under VB.
