// ============================================================================
// model_settling.sv  -  Gain changes of the model through the sequencer
// ============================================================================

`timescale 1ns/1ps

// The macro wakes at gain 1 with INP held at +settling_inp, then the gain
// is written in the order of WRITES, which holds every one of the twelve
// changes between the four gains. Each write lands off the clock grid and
// is held for HOLD_NS. Time, the written gain, ready, OUT and INP are
// written every SAMPLE_NS from the end of reset, half a step after the
// model's update.

module model_settling;

  localparam real STEP_NS   = 1.0;
  localparam real CLOCK_NS  = 125.0;
  localparam real SAMPLE_NS = 5.0;
  localparam real RESET_NS  = 500.0;
  localparam real ENABLE_NS = 1030.0;
  localparam real FIRST_NS  = 14037.0;
  localparam real HOLD_NS   = 12000.0;
  localparam int  WRITES    = 12;

  // gain codes 0 to 3 for gains 1, 2, 4, 8, first write in the low bits
  localparam logic [2*WRITES-1:0] ORDER = {2'd0, 2'd2, 2'd3, 2'd1, 2'd2, 2'd0,
                                           2'd1, 2'd3, 2'd0, 2'd3, 2'd2, 2'd1};

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  logic [1:0] gain  = 2'd0;
  logic       bias_en, out_en, ready;
  logic [3:0] tap;
  real        inp, out;

  sikrail_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .gain(gain),
    .bias_en(bias_en), .out_en(out_en), .tap(tap), .ready(ready)
  );

  sikrail_model #(.STEP_NS(STEP_NS)) dut (
    .INP(inp), .INN(0.0), .REF(0.0), .OUT(out),
    .BIAS_EN(bias_en), .OUT_EN(out_en), .TAP(tap)
  );

  always #(CLOCK_NS / 2) clk = !clk;

  string path;
  int    file;
  real   level;

  // stimulus
  initial begin
    if (!$value$plusargs("settling_inp=%f", level)) $fatal(1, "model_settling: no +settling_inp=V");
    if (!$value$plusargs("settling_out=%s", path))  $fatal(1, "model_settling: no +settling_out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_settling: cannot write %s", path);
    $fwrite(file, " time gain ready out inp\n");
    inp = level;

    #(RESET_NS) rst_n = 1'b1;
    #(ENABLE_NS - RESET_NS) en = 1'b1;
    #(FIRST_NS - ENABLE_NS);
    for (int k = 0; k < WRITES; k++) begin
      gain = ORDER[2*k +: 2];
      #(HOLD_NS);
    end

    $fclose(file);
    $finish;
  end

  // record
  initial begin
    #(RESET_NS + STEP_NS / 2);
    forever begin
      $fwrite(file, " %.9e %0d %0d %.12e %.12e\n", $realtime * 1e-9, 1 << gain,
              ready, out, inp);
      #(SAMPLE_NS);
    end
  end

endmodule
