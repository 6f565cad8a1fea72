// ----------------------------------------------------------------------------
// track_hold.sv: real-number timed model of the track-and-hold
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module track_hold #(
  // tracking
  parameter real TAU_TRACK    = 0.48e-9,   // s, VIN to HOLD with the 100 ohm source

  // pedestal, HOLD after the hold edge less HOLD before it
  parameter real PED_0V9      = 0.0,       // V, at 0.9 V
  parameter real PED_SLOPE    = 0.0,       // V/V, above the knee
  parameter real PED_KNEE     = 0.5,       // V, where the PMOS stops conducting
  parameter real PED_BEND     = 0.0,       // V/V, added slope below the knee

  // droop of the held value, signed, linear in the held level
  parameter real DROOP_0V9    = 0.0,       // V/s, at 0.9 V
  parameter real DROOP_SLOPE  = 0.0,       // V/s per V

  // buffer
  parameter real BUF_GAIN     = 1.0,
  parameter real BUF_OFFSET   = 0.0,       // V
  parameter real BUF_TAU      = 10.0e-9,   // s, one pole of the closed loop
  parameter real BUF_SLEW_UP  = 20.0e6,    // V/s
  parameter real BUF_SLEW_DN  = 20.0e6,    // V/s

  // test mux into the ATEST pad, estimated from 2 kohm into 11 pF
  parameter real MUX_TAU      = 22.0e-9,   // s

  parameter real STEP         = 0.25e-9    // s, integration step
) (
  input  real  vin,
  input  logic sample,
  input  logic seq_track,
  input  logic test_mode,
  output real  vout,
  output real  atest
);

  localparam real STEP_NS     = STEP*1.0e9;
  localparam real TRACK_SHARE = 1.0 - $exp(-STEP/TAU_TRACK);
  localparam real BUF_SHARE   = 1.0 - $exp(-STEP/BUF_TAU);
  localparam real MUX_SHARE   = 1.0 - $exp(-STEP/MUX_TAU);

  logic track;
  logic last_track = 1'bx;
  real  hold = 0.0;

  assign track = test_mode ? seq_track : sample;

  initial begin
    vout  = 0.0;
    atest = 0.0;
  end

  // piecewise-linear pedestal with its hinge at the PMOS cut-off
  function automatic real pedestal(input real level);
    pedestal = PED_0V9 + PED_SLOPE*(level - 0.9);
    if (level < PED_KNEE)
      pedestal += PED_BEND*(PED_KNEE - level);
  endfunction

  function automatic real droop(input real level);
    droop = DROOP_0V9 + DROOP_SLOPE*(level - 0.9);
  endfunction

  // hold edge
  // Only a 1 to 0 change is a hold edge. Before the sequencer leaves reset,
  // track is unknown, and its change to 0 must not add a pedestal to a
  // value that was never tracked.
  always @(track)
    if (track === 1'b0 && last_track === 1'b1)
      hold = hold + pedestal(hold);

  always @(track)
    last_track <= track;

  // switch, buffer and mux
  always #(STEP_NS) begin
    real change;

    if (track)
      hold = hold + (vin - hold)*TRACK_SHARE;
    else
      hold = hold + droop(hold)*STEP;

    change = (BUF_GAIN*hold + BUF_OFFSET - vout)*BUF_SHARE;
    if (change > BUF_SLEW_UP*STEP)
      change = BUF_SLEW_UP*STEP;
    else if (change < -BUF_SLEW_DN*STEP)
      change = -BUF_SLEW_DN*STEP;
    vout = vout + change;

    if (test_mode)
      atest = atest + (vout - atest)*MUX_SHARE;
    else
      atest = 0.0;
  end

endmodule
