// ============================================================================
// model_ugf.sv  -  Model loop gain by injection at INN
// ============================================================================

`timescale 1ns/1ps

// With no tap on, the model takes FBN from INN, and the bench closes the
// follower loop itself: INN = OUT + a small sine. The loop gain at each
// frequency is T = -OUT/INN, from one DFT bin over whole periods. INP sits
// at the level under test. Each line of the output file holds the frequency
// and T's real and imaginary parts, under a header of vector names.

module model_ugf;

  localparam real PI        = 3.14159265358979;
  // The fold's doublet is boosted up to 17 times at the N end, which also
  // multiplies the lag of each exponential update; at 1 ns steps the model
  // read 8 % below its own equations at 2.7 V (ss_hot), at 0.25 ns 1 %.
  localparam real STEP_NS   = 0.25;
  localparam real INJECT    = 1e-3;    // V, small beside the pair's linear range
  localparam int  DECADES   = 2;
  localparam int  PER_DECADE = 10;
  localparam real LOWEST    = 1.5e6;   // Hz, below every corner's crossing

  real        inp, inn, out;
  logic       bias_en, out_en;
  logic [3:0] tap;

  sikrail_model #(.STEP_NS(STEP_NS)) dut (
    .INP(inp), .INN(inn), .REF(0.0), .OUT(out),
    .BIAS_EN(bias_en), .OUT_EN(out_en), .TAP(tap)
  );

  real   level, freq, phase, wake;
  real   x_re, x_im, y_re, y_im, t_re, t_im, norm;
  string path;
  int    file, period, samples;

  initial begin
    if (!$value$plusargs("ugf_level=%f", level)) $fatal(1, "model_ugf: no +ugf_level=V");
    if (!$value$plusargs("ugf_out=%s", path))    $fatal(1, "model_ugf: no +ugf_out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_ugf: cannot write %s", path);
    $fwrite(file, " frequency t t\n");

    inp     = level;
    inn     = level;
    tap     = 4'b0000;
    bias_en = 1'b1;
    out_en  = 1'b1;

    // wake, then settle with the loop closed
    wake = (dut.t_bias + dut.t_release) * 1e9 + 5000.0;
    while ($realtime < wake) begin
      #(STEP_NS / 2);
      inn = out;
      #(STEP_NS / 2);
    end

    for (int point = 0; point <= DECADES * PER_DECADE; point++) begin
      period  = $rtoi(1.0 / (LOWEST * 10.0 ** (real'(point) / PER_DECADE) * STEP_NS * 1e-9) + 0.5);
      freq    = 1.0 / (period * STEP_NS * 1e-9);
      samples = 4 * period;

      // one period to settle, then the DFT
      x_re = 0; x_im = 0; y_re = 0; y_im = 0;
      for (int n = -samples / 4; n < samples; n++) begin
        #(STEP_NS / 2);
        phase = 2.0 * PI * freq * $realtime * 1e-9;
        inn   = out + INJECT * $sin(phase);
        if (n >= 0) begin
          x_re += (inn - level) * $cos(phase);
          x_im -= (inn - level) * $sin(phase);
          y_re += (out - level) * $cos(phase);
          y_im -= (out - level) * $sin(phase);
        end
        #(STEP_NS / 2);
      end

      // T = -Y / X
      norm = x_re * x_re + x_im * x_im;
      t_re = -(y_re * x_re + y_im * x_im) / norm;
      t_im = -(y_im * x_re - y_re * x_im) / norm;
      $fwrite(file, " %.6e %.6e %.6e\n", freq, t_re, t_im);
    end

    $fclose(file);
    $finish;
  end

endmodule
