// ----------------------------------------------------------------------------
// model_levels_tb.sv: plays a stimulus file onto the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_levels_tb;

  real  vin = 0.0;
  real  vout;
  real  atest;
  logic sample = 1'b0;

  track_hold #(
`include "track_hold_params.svh"
  ) dut (
    .vin       (vin),
    .sample    (sample),
    .seq_track (1'b0),
    .test_mode (1'b0),
    .vout      (vout),
    .atest     (atest)
  );

  string events_path;
  string reads_path;

  // stimulus: one "time_ns sample vin" line per change
  initial begin
    integer file;
    integer count;
    real    time_ns;
    integer level;
    real    value;

    if (!$value$plusargs("events=%s", events_path)) $fatal(1, "no +events=FILE");
    file = $fopen(events_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", events_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %d %f\n", time_ns, level, value);
      if (count != 3) $fatal(1, "%s: garbled line", events_path);
      if (time_ns > $realtime) #(time_ns - $realtime);
      sample = level[0];
      vin    = value;
    end
    $fclose(file);
  end

  // readings: one "time_ns" line each, printed as "read TIME VOUT"
  initial begin
    integer file;
    integer count;
    real    time_ns;

    if (!$value$plusargs("reads=%s", reads_path)) $fatal(1, "no +reads=FILE");
    file = $fopen(reads_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", reads_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", time_ns);
      if (count != 1) $fatal(1, "%s: garbled line", reads_path);
      if (time_ns > $realtime) #(time_ns - $realtime);
      $display("read %.4f %.9f", time_ns, vout);
    end
    $fclose(file);
    $finish;
  end

endmodule
