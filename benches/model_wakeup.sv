// ============================================================================
// model_wakeup.sv  -  Model wake-up through the sequencer, follower at VDD/2
// ============================================================================

`timescale 1ns/1ps

// Gain 1 with INP at VDD/2. While asleep, OUT follows the load to its return,
// which +model_load moves (VSS or VDD). en rises off the clock grid, and
// time, en, OUT and INP are written every SAMPLE_NS, in the columns of the
// transistors' wakeup bench.

module model_wakeup;

  localparam real STEP_NS   = 1.0;
  localparam real CLOCK_NS  = 125.0;
  localparam real SAMPLE_NS = 2.0;
  localparam real RESET_NS  = 500.0;
  localparam real ENABLE_NS = 1030.0;
  localparam real END_NS    = 16000.0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  logic       bias_en, out_en, ready;
  logic [3:0] tap;
  real        inp, out;

  sikrail_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .gain(2'd0),
    .bias_en(bias_en), .out_en(out_en), .tap(tap), .ready(ready)
  );

  sikrail_model #(.STEP_NS(STEP_NS)) dut (
    .INP(inp), .INN(0.0), .REF(0.0), .OUT(out),
    .BIAS_EN(bias_en), .OUT_EN(out_en), .TAP(tap)
  );

  always #(CLOCK_NS / 2) clk = !clk;

  string path;
  int    file;

  // stimulus
  initial begin
    if (!$value$plusargs("wake_out=%s", path)) $fatal(1, "model_wakeup: no +wake_out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_wakeup: cannot write %s", path);
    $fwrite(file, " t en out inp\n");

    // parameters are read at time 0
    #(STEP_NS / 4);
    inp = dut.vdd / 2;

    #(RESET_NS - STEP_NS / 4) rst_n = 1'b1;
    #(ENABLE_NS - RESET_NS) en = 1'b1;
    #(END_NS - ENABLE_NS);
    $fclose(file);
    $finish;
  end

  // record
  initial begin
    #(STEP_NS / 2);
    forever begin
      $fwrite(file, " %.9e %0d %.12e %.12e\n", $realtime * 1e-9, en, out, inp);
      #(SAMPLE_NS);
    end
  end

endmodule
