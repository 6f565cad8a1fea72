// ----------------------------------------------------------------------------
// sequencer_broken_tb.sv: bench that fails to compile
// ----------------------------------------------------------------------------

module sequencer_tb;
  initial $display("failures = 0")
endmodule
