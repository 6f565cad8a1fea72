// ----------------------------------------------------------------------------
// model_sine_tb.sv: coherent sine record on the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_sine_tb;

  localparam real PERIOD_NS = 500.0;
  localparam real FIRST_NS  = 100.0;
  localparam real READ_NS   = 150.0;
  localparam real STEP_NS   = 0.25;
  localparam real PI        = 3.14159265358979;

  real  vin = 0.9;
  real  vout;
  real  atest;
  logic sample = 1'b0;

  integer samples   = 1024;
  integer cycles    = 367;
  integer warm      = 8;
  real    amplitude = 0.4;
  real    middle    = 0.9;
  real    frequency;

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

  initial begin
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    frequency = cycles/(samples*PERIOD_NS);
  end

  // input
  always #(STEP_NS) vin = middle + amplitude*$sin(2.0*PI*frequency*$realtime);

  // SAMPLE and readings
  initial begin
    #(FIRST_NS);
    for (int k = 0; k < warm + samples; k++) begin
      sample = 1'b1;
      #(PERIOD_NS/2.0);
      sample = 1'b0;
      #(READ_NS);
      if (k >= warm) $display("sample %.9f", vout);
      #(PERIOD_NS/2.0 - READ_NS);
    end
    $finish;
  end

endmodule
