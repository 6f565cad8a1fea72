// ----------------------------------------------------------------------------
// sequencer_tb.sv: self-checking bench of the sequencer with the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_tb;

  // ---------------------------------------------------------------- constants

  // SAMPLE (ns)
  localparam real PERIOD       = 500.0;
  localparam real FIRST_FALL   = 250.0;

  // sequence, in clocks
  localparam int  TRACK_CLOCKS = 8;
  localparam int  HOLD_CLOCKS  = 40;
  localparam int  CYCLE_CLOCKS = TRACK_CLOCKS + HOLD_CLOCKS;
  localparam int  HOLD_EDGE    = 12;

  // readings around a hold edge (ns, and clocks for the held one at 1 us)
  localparam real NORMAL_DELAY = 150.0;
  localparam real TRACK_LEAD   = 100.0;
  localparam int  HELD_CLOCK   = 2;
  localparam real LATE_DELAY   = 19900.0;

  // The model runs at its defaults: no pedestal, droop, offset or gain error,
  // and every input step settles long before the next reading. The bounds
  // below leave room for the integration step and nothing else.
  localparam real TRACK_LIMIT  = 2.0e-3;    // V, output against input
  localparam real HOLD_LIMIT   = 1.0e-3;    // V, movement over a hold
  localparam real OPEN_LIMIT   = 1.0e-3;    // V, ATEST with the mux open
  localparam real MOVE         = 0.1;       // V, input move inside a hold
  localparam real TRACK_STEP   = 0.05;      // V, input step inside a track

  localparam real TIME_LIMIT   = 400.0e3;   // ns

  // ---------------------------------------------------------------- design

  logic sample  = 1'b1;
  logic test_en = 1'b0;
  logic test_mode;
  logic seq_track;
  real  vin     = 0.9;
  real  vout;
  real  atest;

  sequencer dut (
    .sample    (sample),
    .test_en   (test_en),
    .test_mode (test_mode),
    .seq_track (seq_track)
  );

  track_hold macro (
    .vin       (vin),
    .sample    (sample),
    .seq_track (seq_track),
    .test_mode (test_mode),
    .vout      (vout),
    .atest     (atest)
  );

  // ---------------------------------------------------------------- bookkeeping

  int  failures       = 0;
  int  checks         = 0;
  int  edge_index     = -1;
  real fall_time      = -1.0;

  // expected capture edge while TEST_EN is high, -1 while it is low
  int  capture_edge   = -1;
  int  exit_edge      = -100;

  int  test_cycles    = 0;
  int  holds_expected = 0;
  int  holds_read     = 0;
  int  exits          = 0;
  int  exits_checked  = 0;
  int  resumes        = 0;

  function automatic real edge_time(input int index);
    return FIRST_FALL + index*PERIOD;
  endfunction

  function automatic bit same_time(input real a, input real b);
    return (a - b < 0.0005) && (b - a < 0.0005);
  endfunction

  function automatic real difference(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  // no exit inside this clock so far
  function automatic bit live(input int index);
    return exit_edge != index;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  task automatic expect_near(input string what, input real value, input real target,
                             input real limit);
    checks++;
    if (!(difference(value, target) <= limit))
      fail($sformatf("%s is %.5f V, expected %.5f V within %.1f mV",
                     what, value, target, limit*1.0e3));
  endtask

  // ---------------------------------------------------------------- clock

  initial
    forever begin
      #(PERIOD/2);
      edge_index++;
      fall_time = $realtime;
      sample    = 1'b0;
      #(PERIOD/2);
      sample    = 1'b1;
    end

  // ---------------------------------------------------------------- outputs at each edge

  // {test_mode, seq_track} after falling edge index
  function automatic logic [1:0] expected_outputs(input int index);
    int count;
    if (capture_edge < 0 || index < capture_edge + 2)
      return 2'b00;
    count = index - capture_edge - 3;
    if (count < 0)
      return 2'b10;
    return {1'b1, (count % CYCLE_CLOCKS) < TRACK_CLOCKS};
  endfunction

  always @(negedge sample) begin : edge_check
    logic [1:0] expected;
    #0.001;
    expected = expected_outputs(edge_index);
    checks++;
    if ({test_mode, seq_track} !== expected)
      fail($sformatf("falling edge %0d at %0.1f ns (capture edge %0d): TEST_MODE %b SEQ_TRACK %b, expected %b %b",
                     edge_index, fall_time, capture_edge, test_mode, seq_track,
                     expected[1], expected[0]));
  end

  // ---------------------------------------------------------------- output transitions

  real test_en_fall    = -1.0;
  real test_mode_rise  = -1.0;
  real track_rise      = -1.0;
  real last_hold_edge  = -1.0;
  int  hold_edges      = 0;

  // Outputs change only on a falling SAMPLE edge or on TEST_EN falling, and in
  // the same time step.
  task automatic check_instant(input string name, input logic value);
    if (!same_time($realtime, fall_time) && !same_time($realtime, test_en_fall))
      fail($sformatf("%s went to %b away from a falling SAMPLE edge (last %0.3f ns) and from TEST_EN falling (last %0.3f ns)",
                     name, value, fall_time, test_en_fall));
  endtask

  always @(test_mode) begin
    check_instant("TEST_MODE", test_mode);
    if (test_mode === 1'b1) begin
      test_mode_rise = $realtime;
      if (capture_edge >= 0 && !same_time($realtime, edge_time(capture_edge + 2)))
        fail($sformatf("TEST_MODE rose at %0.1f ns, expected on the third falling edge at %0.1f ns",
                       $realtime, edge_time(capture_edge + 2)));
    end
  end

  always @(seq_track) begin
    check_instant("SEQ_TRACK", seq_track);
    if (seq_track === 1'b1) begin
      if (hold_edges == 0 && !same_time($realtime - test_mode_rise, PERIOD))
        fail($sformatf("SEQ_TRACK rose %0.1f ns after TEST_MODE, expected one clock",
                       $realtime - test_mode_rise));
      if (hold_edges > 0 && !same_time($realtime - last_hold_edge, HOLD_CLOCKS*PERIOD))
        fail($sformatf("test hold lasted %0.1f ns (%0.2f clocks), expected %0d clocks",
                       $realtime - last_hold_edge, ($realtime - last_hold_edge)/PERIOD,
                       HOLD_CLOCKS));
      track_rise = $realtime;
    end else if (seq_track === 1'b0 && test_en === 1'b1) begin
      if (!same_time($realtime - track_rise, TRACK_CLOCKS*PERIOD))
        fail($sformatf("test track lasted %0.1f ns (%0.2f clocks), expected %0d clocks",
                       $realtime - track_rise, ($realtime - track_rise)/PERIOD, TRACK_CLOCKS));
      if (hold_edges == 0 && !same_time($realtime, edge_time(capture_edge + HOLD_EDGE - 1)))
        fail($sformatf("first test hold edge at %0.1f ns, expected on falling edge %0d at %0.1f ns",
                       $realtime, HOLD_EDGE, edge_time(capture_edge + HOLD_EDGE - 1)));
      hold_edges++;
      last_hold_edge = $realtime;
    end
  end

  // ---------------------------------------------------------------- input levels

  // a new level on every clock of normal mode and in every test cycle
  function automatic real normal_level(input int index);
    return 0.6 + 0.05*((index*7) % 13);
  endfunction

  function automatic real test_level(input int cycle);
    return 0.6 + 0.01*((cycle*23) % 66);
  endfunction

  function automatic real moved(input real level);
    return (level < 0.9) ? level + MOVE : level - MOVE;
  endfunction

  // ---------------------------------------------------------------- analog checks

  real held_input;
  real held_vout;
  real held_atest;
  real vout_drift;
  real atest_drift;

  // Normal mode: hold on the falling SAMPLE edge, track while SAMPLE is high.
  // The first sample after power-up and after an exit is not judged.
  task automatic normal_clock(input int index);
    bit  judged;
    bit  resume;
    real sampled;
    judged = index >= 1 && index != exit_edge + 1;
    resume = index == exit_edge + 2;
    held_input = vin;

    #50;
    vin = moved(held_input);

    #100;
    if (judged && live(index)) begin
      expect_near($sformatf("VOUT %0.0f ns after normal hold edge %0d%s", NORMAL_DELAY, index,
                            resume ? ", the second sample after TEST_EN fell" : ""),
                  vout, held_input, TRACK_LIMIT);
      if (resume)
        resumes++;
    end
    if (live(index))
      expect_near($sformatf("ATEST in normal clock %0d", index), atest, 0.0, OPEN_LIMIT);
    sampled = vout;

    #99;
    if (judged && live(index))
      expect_near($sformatf("VOUT at the end of normal hold %0d", index), vout, sampled,
                  HOLD_LIMIT);

    #51;
    vin = normal_level(index);

    #199;
    if (live(index)) begin
      expect_near($sformatf("VOUT at the end of normal track %0d", index), vout, vin,
                  TRACK_LIMIT);
      expect_near($sformatf("ATEST at the end of normal track %0d", index), atest, 0.0,
                  OPEN_LIMIT);
    end
  endtask

  // TEST_MODE has risen with SEQ_TRACK low: the normal hold goes on, and ATEST
  // joins VOUT.
  task automatic entry_clock(input int index);
    held_input = vin;

    #50;
    vin = moved(held_input);

    #400;
    if (live(index)) begin
      expect_near($sformatf("VOUT in the clock after TEST_MODE rose (edge %0d)", index),
                  vout, held_input, TRACK_LIMIT);
      expect_near($sformatf("ATEST in the clock after TEST_MODE rose (edge %0d)", index),
                  atest, held_input, TRACK_LIMIT);
    end
  endtask

  // Test track: VIN steps at the start and in the middle, and both outputs
  // follow it whatever SAMPLE does.
  task automatic track_clock(input int index, input int cycle, input int step);
    if (step == 0) begin
      test_cycles++;
      vin = test_level(test_cycles) - TRACK_STEP;
    end else if (step == TRACK_CLOCKS/2) begin
      vin = test_level(test_cycles);
    end

    #200;
    if (step != 0 && live(index)) begin
      expect_near($sformatf("VOUT with SAMPLE low in test track, cycle %0d clock %0d", cycle, step),
                  vout, vin, TRACK_LIMIT);
      expect_near($sformatf("ATEST with SAMPLE low in test track, cycle %0d clock %0d", cycle, step),
                  atest, vin, TRACK_LIMIT);
    end

    if (step < TRACK_CLOCKS - 1) begin
      #250;
      if (live(index)) begin
        expect_near($sformatf("VOUT in test track, cycle %0d clock %0d", cycle, step),
                    vout, vin, TRACK_LIMIT);
        expect_near($sformatf("ATEST in test track, cycle %0d clock %0d", cycle, step),
                    atest, vin, TRACK_LIMIT);
      end
    end else begin
      #(PERIOD - 200 - TRACK_LEAD);
      if (live(index)) begin
        expect_near($sformatf("ATEST tracked reading, cycle %0d", cycle), atest, vin, TRACK_LIMIT);
        expect_near($sformatf("VOUT tracked reading, cycle %0d", cycle), vout, vin, TRACK_LIMIT);
      end
    end
  endtask

  // Test hold: VIN moves by 100 mV soon after the hold edge, and both outputs
  // keep the sample until the late reading.
  task automatic track_drift(input int index, input int step);
    if (live(index)) begin
      if (difference(vout, held_vout) > vout_drift)
        vout_drift = difference(vout, held_vout);
      if (step >= HELD_CLOCK && difference(atest, held_atest) > atest_drift)
        atest_drift = difference(atest, held_atest);
    end
  endtask

  task automatic hold_clock(input int index, input int cycle, input int step);
    if (step == 0) begin
      held_input  = vin;
      vout_drift  = 0.0;
      atest_drift = 0.0;
      #100;
      vin = moved(held_input);
      #50;
      held_vout = vout;
      if (live(index))
        expect_near($sformatf("VOUT %0.0f ns after test hold edge, cycle %0d", NORMAL_DELAY, cycle),
                    vout, held_input, TRACK_LIMIT);
      #300;
      track_drift(index, step);
    end else if (step == HELD_CLOCK) begin
      held_atest = atest;
      if (live(index)) begin
        expect_near($sformatf("ATEST held reading, cycle %0d", cycle), atest, held_input,
                    TRACK_LIMIT);
        expect_near($sformatf("VOUT held reading, cycle %0d", cycle), vout, held_input,
                    TRACK_LIMIT);
      end
      #450;
      track_drift(index, step);
    end else if (step == HOLD_CLOCKS - 1) begin
      #(LATE_DELAY - (HOLD_CLOCKS - 1)*PERIOD);
      if (live(index)) begin
        expect_near($sformatf("ATEST late reading against held reading, cycle %0d", cycle),
                    atest, held_atest, HOLD_LIMIT);
        expect_near($sformatf("VOUT late reading against its value after the hold edge, cycle %0d", cycle),
                    vout, held_vout, HOLD_LIMIT);
        track_drift(index, step);
        if (!(vout_drift <= HOLD_LIMIT))
          fail($sformatf("VOUT moved by %.3f mV over test hold %0d, expected under %.1f mV",
                         vout_drift*1.0e3, cycle, HOLD_LIMIT*1.0e3));
        if (!(atest_drift <= HOLD_LIMIT))
          fail($sformatf("ATEST moved by %.3f mV over test hold %0d, expected under %.1f mV",
                         atest_drift*1.0e3, cycle, HOLD_LIMIT*1.0e3));
        holds_read++;
      end
    end else begin
      #450;
      track_drift(index, step);
    end
  endtask

  // The phase comes from the bench's own schedule, never from the outputs.
  always @(negedge sample) begin : clock_check
    int index;
    int count;
    index = edge_index;
    if (capture_edge < 0 || index < capture_edge + 2)
      normal_clock(index);
    else begin
      count = index - capture_edge - 3;
      if (count < 0)
        entry_clock(index);
      else if (count % CYCLE_CLOCKS < TRACK_CLOCKS)
        track_clock(index, count / CYCLE_CLOCKS, count % CYCLE_CLOCKS);
      else
        hold_clock(index, count / CYCLE_CLOCKS, count % CYCLE_CLOCKS - TRACK_CLOCKS);
    end
  end

  // ---------------------------------------------------------------- scenario

  task automatic wait_edge(input int index);
    if (edge_index >= index)
      fail($sformatf("scenario reached edge %0d late, at edge %0d", index, edge_index));
    while (edge_index < index)
      @(negedge sample);
  endtask

  // TEST_EN rises delay ns after falling edge index, inside the window, so the
  // next falling edge captures it.
  task automatic enter(input int index, input real delay);
    wait_edge(index);
    #(delay);
    capture_edge   = index + 1;
    hold_edges     = 0;
    test_mode_rise = -1.0;
    track_rise     = -1.0;
    test_en        = 1'b1;
  endtask

  // TEST_EN falls delay ns after the given clock of the given test cycle.
  task automatic leave(input int cycle, input int clock, input real delay, input string where);
    int index;
    index = capture_edge + 3 + cycle*CYCLE_CLOCKS + clock;
    holds_expected += cycle;
    wait_edge(index);
    #(delay);

    test_en_fall = $realtime;
    exit_edge    = edge_index;
    capture_edge = -1;
    test_en      = 1'b0;
    exits++;

    #0.001;
    if (test_mode !== 1'b0 || seq_track !== 1'b0)
      fail($sformatf("1 ps after TEST_EN fell %s: TEST_MODE %b SEQ_TRACK %b, expected 0 0",
                     where, test_mode, seq_track));
    #1;
    expect_near($sformatf("ATEST 1 ns after TEST_EN fell %s", where), atest, 0.0, OPEN_LIMIT);
    exits_checked++;
  endtask

  initial begin
    // set-up end of the window: TEST_EN 100 ns before the capturing edge
    enter(11, PERIOD - 100.0);
    leave(3, 3, 100.0, "in test track with SAMPLE low");

    // removal end of the window: TEST_EN 100 ns after the edge before
    enter(exit_edge + 8, 100.0);
    leave(1, TRACK_CLOCKS + 10, 300.0, "in test hold with SAMPLE high");

    // re-entries
    enter(exit_edge + 8, 250.0);
    leave(1, 6, 400.0, "in test track with SAMPLE high");

    enter(exit_edge + 8, 180.0);
    leave(1, TRACK_CLOCKS + 30, 120.0, "in test hold with SAMPLE low");

    // normal mode to the end
    wait_edge(exit_edge + 8);

    if (holds_read != holds_expected)
      fail($sformatf("%0d test holds read, expected %0d", holds_read, holds_expected));
    if (exits_checked != exits || resumes != exits)
      fail($sformatf("%0d exits, %0d checked, %0d second samples judged",
                     exits, exits_checked, resumes));

    $display("%0d checks, %0d test holds read, %0d exits", checks, holds_read, exits);
    $display("failures = %0d", failures);
    $finish;
  end

  // ---------------------------------------------------------------- time-out

  initial begin
    #(TIME_LIMIT);
    fail("time-out: the scenario did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
