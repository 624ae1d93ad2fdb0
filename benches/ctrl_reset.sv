// ============================================================================
// ctrl_reset.sv  -  Sequencer outputs after reset from unknown inputs
// ============================================================================

`timescale 1ns/1ps

// An output bit counts once if it was unknown, high-impedance or high at any
// sample while rst_n was low, so a bit that leaves reset while clk and en
// toggle is counted as well as one that never got a value.

module ctrl_reset;

  localparam real PERIOD = 125.0;
  localparam int  CYCLES = 16;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic [1:0] gain;
  logic       bias_en;
  logic       out_en;
  logic [3:0] tap;
  logic       ready;

  logic [7:0] outputs;
  logic [7:0] unknown;

  sikrail_ctrl dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .gain    (gain),
    .bias_en (bias_en),
    .out_en  (out_en),
    .tap     (tap),
    .ready   (ready)
  );

  assign outputs = {bias_en, out_en, tap, ready};

  task automatic sample();
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (outputs[bit_index] !== 1'b0)
        unknown[bit_index] = 1'b1;
  endtask

  initial begin
    clk     = 1'bx;
    rst_n   = 1'bx;
    en      = 1'bx;
    gain    = 2'bxx;
    unknown = '0;

    // reset with every other input unknown
    #(PERIOD / 4) rst_n = 1'b0;
    #1 sample();

    // clk, en and gain move while reset holds
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      #(PERIOD / 2 - 1) clk = 1'b1;
      en   = cycle[1];
      gain = cycle[3:2];
      #1 sample();
      #(PERIOD / 2 - 1) clk = 1'b0;
      #1 sample();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
