// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv: unknown sequencer outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_reset_tb;

  // ---------------------------------------------------------------- constants

  localparam real PERIOD      = 500.0;    // ns
  localparam real SPACING     = 37.0;     // ns between samples, prime to the period
  localparam real CLOCK_START = 10.0e3;   // ns, SAMPLE of the stopped copies starts
  localparam real ENABLE_RISE = 12.12e3;  // ns
  localparam real ENABLE_FALL = 89.37e3;  // ns, after three test cycles
  localparam real STOP        = 95.0e3;   // ns
  localparam int  COPIES      = 5;

  // ---------------------------------------------------------------- copies

  // Every copy starts with all its registers at X. The reset is TEST_EN
  // falling (from X or from high) or, with TEST_EN low from time zero and no
  // edge to start the asynchronous reset, the first falling SAMPLE edge.
  //
  //   copy  SAMPLE                     TEST_EN before reset   reset at
  //   0     stopped until CLOCK_START  X                      100 ns
  //   1     stopped until CLOCK_START  high                   100 ns
  //   2     running                    X                      1130 ns
  //   3     running                    high                   1130 ns
  //   4     running                    low                    250 ns

  logic               sample_running = 1'b1;
  logic               sample_stopped = 1'b0;
  logic [COPIES-1:0]  test_en        = 5'b0_1x1x;
  wire  [COPIES-1:0]  test_mode;
  wire  [COPIES-1:0]  seq_track;
  real                reset_time [COPIES] = '{100.0, 100.0, 1130.0, 1130.0, 250.0};

  // Registers are forced to X just after time zero, so the run starts from
  // the power-up state whatever the RTL declares.
  for (genvar number = 0; number < COPIES; number++) begin : copies
    wire clock = (number < 2) ? sample_stopped : sample_running;
    wire mode;
    wire track;

    sequencer dut (
      .sample    (clock),
      .test_en   (test_en[number]),
      .test_mode (mode),
      .seq_track (track)
    );

    assign test_mode[number] = mode;
    assign seq_track[number] = track;

    initial begin
      #0.001;
      force dut.enable_meta = 1'bx;
      force dut.enable_sync = 1'bx;
      force dut.phase       = 'x;
      force dut.test_mode   = 1'bx;
      force dut.seq_track   = 1'bx;
      #0.001;
      release dut.enable_meta;
      release dut.enable_sync;
      release dut.phase;
      release dut.test_mode;
      release dut.seq_track;
    end
  end

  // ---------------------------------------------------------------- stimulus

  initial
    forever begin
      #(PERIOD/2) sample_running = 1'b0;
      #(PERIOD/2) sample_running = 1'b1;
    end

  initial begin
    #(CLOCK_START);
    forever begin
      sample_stopped = 1'b1;
      #(PERIOD/2) sample_stopped = 1'b0;
      #(PERIOD/2);
    end
  end

  initial begin
    #100.0   test_en[1:0] = 2'b00;
    #1030.0  test_en[3:2] = 2'b00;
    #(ENABLE_RISE - 1130.0) test_en = '1;
    #(ENABLE_FALL - ENABLE_RISE) test_en = '0;
  end

  // ---------------------------------------------------------------- sampling

  int unknown_outputs = 0;
  int unknown_before  = 0;
  int samples         = 0;

  // the first few unknown bits are listed, the rest only counted
  task automatic report_unknown(input int copy, input string name, input logic value);
    unknown_outputs++;
    if (unknown_outputs <= 20)
      $display("%0.3f ns: copy %0d %s is %b", $realtime, copy, name, value);
  endtask

  task automatic sample_outputs();
    for (int copy = 0; copy < COPIES; copy++)
      if ($realtime <= reset_time[copy]) begin
        unknown_before += (test_mode[copy] !== 1'b0 && test_mode[copy] !== 1'b1);
        unknown_before += (seq_track[copy] !== 1'b0 && seq_track[copy] !== 1'b1);
      end else begin
        samples++;
        if (test_mode[copy] !== 1'b0 && test_mode[copy] !== 1'b1)
          report_unknown(copy, "TEST_MODE", test_mode[copy]);
        if (seq_track[copy] !== 1'b0 && seq_track[copy] !== 1'b1)
          report_unknown(copy, "SEQ_TRACK", seq_track[copy]);
      end
  endtask

  // 1 ps after each reset, on a grid that drifts against SAMPLE, and 1 ps
  // after every edge of SAMPLE and TEST_EN
  initial begin
    #100.001 sample_outputs();
    #150.0   sample_outputs();
    #880.0   sample_outputs();
  end

  initial
    forever begin
      #(SPACING);
      sample_outputs();
    end

  always @(sample_running or sample_stopped or test_en) begin
    #0.001;
    sample_outputs();
  end

  // ---------------------------------------------------------------- end

  // A run cut short, or one that never saw the outputs unknown before reset,
  // prints no figure.
  initial begin
    #(STOP);
    $display("%0d samples of both outputs after reset, %0d unknown bits before it",
             samples, unknown_before);
    if (samples < 10000)
      $display("sequencer_reset_tb: only %0d output samples", samples);
    else if (unknown_before == 0)
      $display("sequencer_reset_tb: the outputs were never unknown before reset");
    else
      $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
