// ============================================================================
// ctrl_tb.sv  -  Self-checking sequencer testbench with the op-amp model
// ============================================================================

`timescale 1ns/1ps

// The sequence below is fixed and has no random draw. Inputs move SKEW after
// a clock edge, never on one, so every synchroniser delay is a whole number
// of edges. The monitor samples on the falling edge, between the sequencer's
// own edges, and keeps its history only while rst_n has stayed high.

module ctrl_tb;

  localparam real PERIOD    = 125.0;
  localparam real SKEW      = 20.0;
  localparam real SETTLE    = 30000.0;
  localparam real TOLERANCE = 1.0e-3;
  localparam real MARGIN    = 0.15;

  // --------------------------------------------------------------------------
  // Sequencer and model
  // --------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  logic [1:0] gain  = 2'd0;
  logic       bias_en;
  logic       out_en;
  logic [3:0] tap;
  logic       ready;

  real vdd;
  real inp    = 0.0;
  real fbn    = 0.0;
  real bottom = 0.0;
  real out;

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

  sikrail_model model (
    .INP     (inp),
    .INN     (fbn),
    .REF     (bottom),
    .OUT     (out),
    .BIAS_EN (bias_en),
    .OUT_EN  (out_en),
    .TAP     (tap)
  );

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Failures
  // --------------------------------------------------------------------------

  int failures = 0;

  task automatic fail(input string name);
    failures++;
    $display("FAIL %-22s at %t", name, $realtime);
  endtask

  function automatic logic [3:0] decode(input logic [1:0] code);
    decode = 4'b0001 << code;
  endfunction

  // --------------------------------------------------------------------------
  // Edge counts since each input last moved
  // --------------------------------------------------------------------------

  int en_edges      = 0;
  int gain_edges    = 0;
  int release_edges = 0;

  // gain at the last three rising edges, newest first
  logic [1:0] gain_seen [3];

  always @(posedge clk) begin
    en_edges++;
    gain_edges++;
    release_edges++;
    gain_seen[2] = gain_seen[1];
    gain_seen[1] = gain_seen[0];
    gain_seen[0] = gain;
  end

  always @(en)            en_edges = 0;
  always @(gain)          gain_edges = 0;
  always @(posedge rst_n) release_edges = 0;

  // A reset pulse between two samples still clears the history
  logic reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  realtime bias_time, out_fall_time;
  real     out_at_ready;

  always @(posedge bias_en) bias_time = $realtime;
  always @(negedge out_en)  out_fall_time = $realtime;

  always @(posedge ready) out_at_ready = out;

  // --------------------------------------------------------------------------
  // Monitor
  // --------------------------------------------------------------------------

  int         cycle      = 0;
  int         bias_rise  = -1;
  int         out_rise   = -1;
  int         out_fall   = -1;
  int         stop       = -1;
  int         tap_change = -1;
  logic       history    = 1'b0;
  logic       last_bias, last_out, last_ready;
  logic [3:0] last_tap;

  function automatic int later(input int first, input int second);
    later = first > second ? first : second;
  endfunction

  task automatic check_sample();
    logic [3:0] turned_on;
    logic [3:0] turned_off;
    int         en_age;
    int         gain_age;
    logic       gain_pending;

    turned_on  = tap & ~last_tap;
    turned_off = last_tap & ~tap;
    en_age     = en_edges < release_edges ? en_edges : release_edges;
    gain_age   = gain_edges < release_edges ? gain_edges : release_edges;

    gain_pending = 1'b0;
    for (int index = 0; index < 3 && index < release_edges; index++)
      if (decode(gain_seen[index]) != last_tap) gain_pending = 1'b1;

    if (!en && en_age == 3) stop = cycle;
    if (tap != last_tap) tap_change = cycle;
    if (!out_en && last_out) out_fall = cycle;

    // wake order and waits
    if (bias_en && !last_bias) bias_rise = cycle;
    if (out_en && !last_out) begin
      out_rise = cycle;
      if (bias_rise < 0 || cycle - bias_rise != dut.BIAS_WAIT) fail("bias_wait");
    end
    if (ready && !last_ready && cycle - later(out_rise, tap_change) != dut.READY_WAIT)
      fail("ready_wait");

    // power-down order
    if (!bias_en && last_bias) begin
      if (out_fall > bias_rise) begin
        if (cycle - out_fall != dut.BIAS_HOLD) fail("bias_hold");
      end else if (stop > bias_rise) begin
        if (cycle - stop != dut.BIAS_HOLD) fail("bias_hold");
      end
    end
    if (out_en && !bias_en) fail("out_without_bias");
    if (ready && !out_en) fail("ready_without_output");
    if ((tap != 0) != bias_en) fail("taps_with_bias");

    // taps
    if (out_en && tap == 0) fail("fbn_floating");
    if ($countones(tap) > 2 || ($countones(tap) == 2 && $countones(last_tap) == 2))
      fail("tap_overlap");
    if (bias_en && last_bias && turned_on != 0 && turned_off != 0) fail("break_before_make");

    // ready against gain writes
    if (turned_on != 0 && last_ready) fail("ready_before_tap");
    if (ready && tap != decode(gain) && gain_age >= 3) fail("ready_after_gain_write");
    if (!ready && last_ready && out_en && !gain_pending) fail("ready_dropped");

    // enable synchroniser
    if (bias_en && !last_bias && en && en_age < 3) fail("wake_early");
    if (!out_en && last_out && !en && en_age < 3) fail("sleep_early");
    if (en && en_age >= 3 && !bias_en && !last_bias) fail("wake_late");
    if (!en && en_age >= 3 && out_en) fail("sleep_late");
    if (!en && en_age >= 3 + dut.BIAS_HOLD && bias_en) fail("sleep_late");
  endtask

  always @(negedge clk) begin
    cycle++;
    if (!rst_n || reset_seen) begin
      history    = 1'b0;
      reset_seen = 1'b0;
      bias_rise  = -1;
      out_rise   = -1;
      out_fall   = -1;
      stop       = -1;
      tap_change = -1;
    end else if (!history) begin
      history = 1'b1;
    end else begin
      check_sample();
    end
    last_bias  = bias_en;
    last_out   = out_en;
    last_ready = ready;
    last_tap   = tap;
  end

  // --------------------------------------------------------------------------
  // Steps
  // --------------------------------------------------------------------------

  function automatic real level(input logic [1:0] code, input real share);
    level = share * vdd / (1 << code);
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_ready(input string name, input int limit);
    for (int edge_count = 0; edge_count < limit && !ready; edge_count++)
      @(negedge clk);
    if (!ready) fail(name);
  endtask

  task automatic wait_asleep(input string name, input int limit);
    for (int edge_count = 0; edge_count < limit && bias_en; edge_count++)
      @(negedge clk);
    if (bias_en || tap != 0) fail(name);
  endtask

  // OUT at the rising edge of ready against OUT after a long wait with the
  // inputs unchanged
  task automatic check_settled(input string name);
    real final_out;
    real error;

    if (!ready) return;
    #(SETTLE);
    final_out = out;
    error     = out_at_ready - final_out;
    $display("%s: OUT %.4f V at ready, %.4f V final, error %.4f %%",
             name, out_at_ready, final_out, 100.0 * error / final_out);
    // written so that a NaN fails
    if (!(final_out >= MARGIN && final_out <= vdd - MARGIN)) fail({name, "_range"});
    if (!(error <= TOLERANCE * final_out && -error <= TOLERANCE * final_out)) fail(name);
  endtask

  task automatic wake(input string name, input logic [1:0] code, input real share);
    realtime start;

    #(SKEW);
    gain  = code;
    inp   = level(code, share);
    en    = 1'b1;
    start = $realtime;
    for (int edge_count = 0; edge_count < 4 && !bias_en; edge_count++)
      @(negedge clk);
    if (!bias_en || bias_time - start > 3 * PERIOD) fail({name, "_sync"});
    wait_ready({name, "_ready"}, dut.BIAS_WAIT + dut.READY_WAIT + 4);
    if (tap != decode(code)) fail({name, "_tap"});
  endtask

  task automatic sleep(input string name);
    realtime start;

    #(SKEW);
    en    = 1'b0;
    start = $realtime;
    for (int edge_count = 0; edge_count < 4 && out_en; edge_count++)
      @(negedge clk);
    if (out_en || out_fall_time - start > 3 * PERIOD) fail({name, "_sync"});
    wait_asleep({name, "_bias"}, dut.BIAS_HOLD + 1);
  endtask

  task automatic write_gain(input string name, input logic [1:0] code, input real share);
    #(SKEW);
    gain = code;
    inp  = level(code, share);
    repeat (3) @(posedge clk);
    @(negedge clk);
    if (ready) fail({name, "_ready_fall"});
    wait_ready({name, "_ready"}, dut.READY_WAIT + 6);
    if (tap != decode(code)) fail({name, "_tap"});
  endtask

  task automatic reset_pulse(input string name);
    #(SKEW);
    rst_n = 1'b0;
    #0.001;
    if ({bias_en, out_en, tap, ready} != 0) fail({name, "_async"});
    repeat (4) begin
      @(negedge clk);
      if ({bias_en, out_en, tap, ready} != 0) fail({name, "_hold"});
    end
    #(SKEW);
    rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 1, " ns", 12);
    if (!$value$plusargs("vdd=%f", vdd) || vdd < 2.5 || vdd > 4.0)
      $fatal(1, "ctrl_tb: +vdd=VOLTS is missing or out of range");

    // reset with the inputs low
    cycles(4);
    #(SKEW);
    rst_n = 1'b1;
    cycles(4);

    // asleep: a gain write wakes nothing
    #(SKEW);
    gain = 2'd2;
    cycles(8);
    if (bias_en || tap != 0) fail("asleep_gain_write");

    // wake and every gain
    wake("wake_gain1", 2'd0, 0.3);
    check_settled("out_gain1");
    write_gain("gain2", 2'd1, 0.7);
    check_settled("out_gain2");
    write_gain("gain4", 2'd2, 0.3);
    check_settled("out_gain4");
    write_gain("gain8", 2'd3, 0.7);
    check_settled("out_gain8");
    sleep("sleep_settled");

    // wake at gain 8 from power-down
    #(SKEW);
    gain = 2'd3;
    cycles(6);
    wake("wake_gain8", 2'd3, 0.3);
    check_settled("out_wake_gain8");

    // en low while settled, back while stopping
    #(SKEW);
    en = 1'b0;
    wait (!out_en);
    @(negedge clk);
    #(SKEW);
    en = 1'b1;
    wait_ready("stopping_return", dut.BIAS_HOLD + dut.BIAS_WAIT + dut.READY_WAIT + 8);
    sleep("sleep_after_return");
    cycles(4);

    // en low and back while biasing
    wake_partial(2'd1, 10);
    #(SKEW);
    en = 1'b0;
    cycles(6);
    #(SKEW);
    en = 1'b1;
    wait_ready("biasing_return", dut.BIAS_HOLD + dut.BIAS_WAIT + dut.READY_WAIT + 12);
    if (tap != decode(2'd1)) fail("biasing_return_tap");
    sleep("sleep_after_biasing");
    cycles(4);

    // en held low long enough to stop while biasing
    wake_partial(2'd0, 5);
    sleep_unchecked();
    wait_asleep("biasing_stop", 8);
    cycles(4);

    // gain write while biasing
    wake_partial(2'd0, 12);
    #(SKEW);
    gain = 2'd3;
    inp  = level(2'd3, 0.5);
    wait_ready("biasing_gain_write", dut.BIAS_WAIT + dut.READY_WAIT + 4);
    if (tap != decode(2'd3)) fail("biasing_gain_write_tap");

    // gain write and en low while settling
    write_gain_only(2'd1, 0.5);
    cycles(10);
    write_gain("settling_gain_write", 2'd2, 0.5);
    write_gain_only(2'd0, 0.5);
    cycles(10);
    sleep("settling_sleep");
    cycles(4);

    // one cycle of en low while settled stops and wakes again
    wake("glitch_wake", 2'd1, 0.5);
    #(SKEW);
    en = 1'b0;
    #(PERIOD);
    en = 1'b1;
    for (int edge_count = 0; edge_count < 4 && out_en; edge_count++)
      @(negedge clk);
    if (out_en) fail("en_glitch_stop");
    wait_ready("en_glitch", dut.BIAS_HOLD + dut.BIAS_WAIT + dut.READY_WAIT + 12);

    // second gain write while the first is being swapped
    #(SKEW);
    gain = 2'd3;
    inp  = level(2'd3, 0.5);
    repeat (4) @(posedge clk);
    #(SKEW);
    gain = 2'd0;
    inp  = level(2'd0, 0.5);
    wait_ready("gain_write_during_swap", dut.READY_WAIT + 12);
    if (tap != decode(2'd0)) fail("gain_write_during_swap_tap");

    // gain bits one cycle apart: the code between never selects a tap
    skewed_write();

    // gain write and en low while settled, gain write while stopping, en back
    #(SKEW);
    gain = 2'd2;
    en   = 1'b0;
    wait (!out_en);
    #(SKEW);
    gain = 2'd1;
    inp  = level(2'd1, 0.3);
    @(negedge clk);
    #(SKEW);
    en = 1'b1;
    wait_ready("stopping_gain_write", dut.BIAS_HOLD + dut.BIAS_WAIT + dut.READY_WAIT + 8);
    if (tap != decode(2'd1)) fail("stopping_gain_write_tap");

    // reset while settled, and a clean wake with en held high
    reset_pulse("reset_settled");
    wake_after_reset("reset_settled_wake", 2'd1);
    check_settled("out_after_reset");

    // reset while biasing and while swapping taps
    sleep("sleep_before_reset");
    wake_partial(2'd2, 8);
    reset_pulse("reset_biasing");
    wake_after_reset("reset_biasing_wake", 2'd2);
    #(SKEW);
    gain = 2'd0;
    inp  = level(2'd0, 0.5);
    repeat (4) @(posedge clk);
    reset_pulse("reset_swapping");
    wake_after_reset("reset_swapping_wake", 2'd0);
    sleep("sleep_final");
    cycles(4);

    $display("failures = %0d", failures);
    $finish;
  end

  // --------------------------------------------------------------------------
  // Helpers of the sequence
  // --------------------------------------------------------------------------

  task automatic wake_partial(input logic [1:0] code, input int count);
    #(SKEW);
    gain = code;
    inp  = level(code, 0.5);
    en   = 1'b1;
    wait (bias_en);
    cycles(count);
  endtask

  task automatic sleep_unchecked();
    #(SKEW);
    en = 1'b0;
  endtask

  task automatic write_gain_only(input logic [1:0] code, input real share);
    #(SKEW);
    gain = code;
    inp  = level(code, share);
    repeat (4) @(posedge clk);
  endtask

  task automatic wake_after_reset(input string name, input logic [1:0] code);
    realtime start;

    start = $realtime;
    for (int edge_count = 0; edge_count < 4 && !bias_en; edge_count++)
      @(negedge clk);
    if (!bias_en || bias_time - start > 3 * PERIOD) fail({name, "_sync"});
    wait_ready({name, "_ready"}, dut.BIAS_WAIT + dut.READY_WAIT + 4);
    if (tap != decode(code)) fail({name, "_tap"});
  endtask

  task automatic skewed_write();
    logic [3:0] between;

    between = decode(2'd1);
    #(SKEW);
    gain[0] = 1'b1;
    inp     = level(2'd3, 0.5);
    @(posedge clk);
    #(SKEW);
    gain[1] = 1'b1;
    repeat (dut.READY_WAIT + 8) begin
      @(negedge clk);
      if ((tap & between) != 0) fail("skewed_write");
    end
    if (!ready || tap != decode(2'd3)) fail("skewed_write_ready");
  endtask

  // --------------------------------------------------------------------------
  // Watchdog
  // --------------------------------------------------------------------------

  initial begin
    #5ms;
    fail("watchdog");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
