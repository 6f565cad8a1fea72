// ----------------------------------------------------------------------------
// sequencer.sv: production-test hold sequencer, clocked by SAMPLE
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer (
  input  logic sample,
  input  logic test_en,
  output logic test_mode,
  output logic seq_track
);

  localparam int TRACK_CLOCKS = 8;
  localparam int HOLD_CLOCKS  = 40;
  localparam int CYCLE_CLOCKS = TRACK_CLOCKS + HOLD_CLOCKS;

  // Every register changes on the falling edge of SAMPLE, which is the hold
  // edge of normal mode, so the test-mode hold edge meets the same SAMPLE
  // transition as a normal one. TEST_EN must rise at least 100 ns before the
  // falling edge that is to capture it and at least 100 ns after the one
  // before. SEQ_TRACK then falls on the twelfth falling edge, counting the
  // capturing edge as the first.
  //
  // TEST_MODE rises with SEQ_TRACK low and SEQ_TRACK follows one clock later.
  // Raising both together at a hold edge gave the driver a 1 ns hold pulse in
  // the middle of track, which drained the bootstrap capacitor, and the first
  // test hold then read a pedestal 0.26 mV off.

  logic       enable_meta;
  logic       enable_sync;
  logic [5:0] phase;
  logic [5:0] phase_next;

  // TEST_EN synchroniser
  always_ff @(negedge sample or negedge test_en)
    if (!test_en) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end

  // track and hold counter
  assign phase_next = (phase == 6'(CYCLE_CLOCKS - 1)) ? 6'd0 : phase + 6'd1;

  always_ff @(negedge sample or negedge test_en)
    if (!test_en) begin
      test_mode <= 1'b0;
      seq_track <= 1'b0;
      phase     <= 6'd0;
    end else if (enable_sync) begin
      if (!test_mode) begin
        test_mode <= 1'b1;
        seq_track <= 1'b0;
        phase     <= 6'(CYCLE_CLOCKS - 1);
      end else begin
        phase     <= phase_next;
        seq_track <= (phase_next < 6'(TRACK_CLOCKS));
      end
    end

endmodule

// Vector wrapper for ngspice d_cosim, which takes one input and one output
// vector from Icarus.
module sequencer_cosim (
  input  logic [1:0] in,
  output logic [1:0] out
);

  sequencer core (
    .sample    (in[0]),
    .test_en   (in[1]),
    .test_mode (out[1]),
    .seq_track (out[0])
  );

endmodule
