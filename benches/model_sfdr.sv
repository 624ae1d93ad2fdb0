// ============================================================================
// model_sfdr.sv  -  Model sine record at one gain and amplitude
// ============================================================================

`timescale 1ns/1ps

// The tap of the gain is held on and the REF end of the string at VSS, as
// in PGA use. INP is centred at VDD/(2 gain), so OUT swings about VDD/2.
// After the wake-up and SETTLE_NS, OUT is written every SAMPLE_NS over
// RECORD periods and one sample more, so the record ends exactly RECORD
// whole periods after its first sample. The model holds no state slower than
// its loop, so a short settling time and two periods suffice.

module model_sfdr;

  localparam real PI        = 3.14159265358979;
  localparam real STEP_NS   = 1.0;
  localparam real SAMPLE_NS = 100.0;
  localparam real FREQ      = 10e3;   // Hz
  localparam real SETTLE_NS = 20000.0;
  localparam int  RECORD    = 2;      // periods

  real        inp, out;
  logic [3:0] tap;

  sikrail_model #(.STEP_NS(STEP_NS)) dut (
    .INP(inp), .INN(0.0), .REF(0.0), .OUT(out),
    .BIAS_EN(1'b1), .OUT_EN(1'b1), .TAP(tap)
  );

  real   amplitude, centre, start, phase;
  int    gain, code, file, first, last, stride;
  string path;

  initial begin
    if (!$value$plusargs("sfdr_gain=%d", gain))           $fatal(1, "model_sfdr: no +sfdr_gain=N");
    if (!$value$plusargs("sfdr_amplitude=%f", amplitude)) $fatal(1, "model_sfdr: no +sfdr_amplitude=V");
    if (!$value$plusargs("sfdr_out=%s", path))            $fatal(1, "model_sfdr: no +sfdr_out=FILE");
    case (gain)
      1: code = 0;
      2: code = 1;
      4: code = 2;
      8: code = 3;
      default: $fatal(1, "model_sfdr: gain %0d is not 1, 2, 4 or 8", gain);
    endcase
    tap = 4'b0001 << code;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_sfdr: cannot write %s", path);
    $fwrite(file, " time out\n");

    // parameters are read at time 0
    #(STEP_NS / 2);
    centre = dut.vdd / (2.0 * gain);
    inp    = centre;

    // wake at the centre, then the sine from a zero crossing
    start = (dut.t_bias + dut.t_release) * 1e9 + 10000.0;
    while ($realtime < start) #(STEP_NS);
    start   = $realtime;
    stride = $rtoi(SAMPLE_NS / STEP_NS + 0.5);
    first  = $rtoi(SETTLE_NS / SAMPLE_NS + 0.5) * stride;
    last   = first + $rtoi(RECORD / (FREQ * STEP_NS * 1e-9) + 0.5);

    for (int n = 0; n <= last; n++) begin
      phase = 2.0 * PI * FREQ * ($realtime - start) * 1e-9;
      inp   = centre + amplitude / gain * $sin(phase);
      #(STEP_NS);
      if (n >= first && (n - first) % stride == 0)
        $fwrite(file, " %.9e %.12e\n", ($realtime - start) * 1e-9, out);
    end

    $fclose(file);
    $finish;
  end

endmodule
