// ============================================================================
// sikrail_ctrl.sv  -  Sikrail wake-up and gain sequencer
// ============================================================================

`timescale 1ns/1ps

// READY_WAIT covers 6.9 time constants of the 0.41 MHz closed-loop bandwidth
// at gain 8 and ss_hot (2.7 us), plus 0.5 us of slewing for a 1 V step.

module sikrail_ctrl #(
  parameter int BIAS_WAIT  = 40,  // 5 us, bias lines settled at every corner
  parameter int READY_WAIT = 32,  // 4 us, 0.1% at gain 8, ss_hot, with slewing
  parameter int BIAS_HOLD  = 2    // out_en low to bias_en low
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] gain,
  output logic       bias_en,
  output logic       out_en,
  output logic [3:0] tap,
  output logic       ready
);

  localparam int LONGEST    = BIAS_WAIT > READY_WAIT ? BIAS_WAIT : READY_WAIT;
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  typedef enum logic [2:0] {
    ASLEEP,
    BIASING,
    SETTLING,
    SETTLED,
    STOPPING
  } state_t;

  function automatic logic [3:0] decode(input logic [1:0] code);
    decode = 4'b0001 << code;
  endfunction

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------
  // The gain bits may straddle a clock edge, so a code is taken only after
  // two equal samples (gain_last), and a skewed write never selects a tap
  // in between.

  logic [1:0] en_sync;
  logic [1:0] gain_meta, gain_sync, gain_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync   <= '0;
      gain_meta <= '0;
      gain_sync <= '0;
      gain_last <= '0;
    end else begin
      en_sync   <= {en_sync[0], en};
      gain_meta <= gain;
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
    end
  end

  logic       enabled;
  logic       gain_steady;
  logic [1:0] selected;
  logic [1:0] wake_gain;
  logic       gain_moved;
  logic       swapping;

  assign enabled     = en_sync[1];
  assign gain_steady = gain_sync == gain_last;
  assign gain_moved  = gain_sync != selected;
  assign wake_gain   = gain_steady ? gain_sync : selected;
  assign swapping    = tap != decode(selected);

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // A gain change is seen at the synchroniser output, and ready falls on the
  // next edge, at most three cycles after the later gain bit changed. The new
  // tap turns on one cycle after that, once the code has held for two
  // samples, and the old tap turns off one cycle later still. READY_WAIT
  // restarts at every step, so ready rises READY_WAIT cycles after the old
  // tap turned off.

  state_t                state;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= ASLEEP;
      count    <= '0;
      selected <= '0;
      bias_en  <= 1'b0;
      out_en   <= 1'b0;
      tap      <= '0;
      ready    <= 1'b0;
    end else begin
      case (state)

        ASLEEP: begin
          selected <= wake_gain;
          if (enabled) begin
            bias_en <= 1'b1;
            tap     <= decode(wake_gain);
            count   <= COUNT_BITS'(BIAS_WAIT - 1);
            state   <= BIASING;
          end
        end

        BIASING, SETTLING, SETTLED: begin
          if (!enabled) begin
            ready  <= 1'b0;
            out_en <= 1'b0;
            tap    <= decode(selected);
            count  <= COUNT_BITS'(BIAS_HOLD - 1);
            state  <= STOPPING;
          end else begin

            // make before break
            if (swapping) begin
              tap <= decode(selected);
            end else if (gain_moved && gain_steady) begin
              tap      <= tap | decode(gain_sync);
              selected <= gain_sync;
            end

            // waits
            if (state == BIASING) begin
              if (count == 0) begin
                out_en <= 1'b1;
                count  <= COUNT_BITS'(READY_WAIT - 1);
                state  <= SETTLING;
              end else begin
                count <= count - 1'b1;
              end
            end else if (gain_moved || swapping) begin
              ready <= 1'b0;
              count <= COUNT_BITS'(READY_WAIT - 1);
              state <= SETTLING;
            end else if (state == SETTLING) begin
              if (count == 0) begin
                ready <= 1'b1;
                state <= SETTLED;
              end else begin
                count <= count - 1'b1;
              end
            end
          end
        end

        STOPPING: begin
          if (count == 0) begin
            bias_en <= 1'b0;
            tap     <= '0;
            state   <= ASLEEP;
          end else begin
            count <= count - 1'b1;
          end
        end

        default: state <= ASLEEP;

      endcase
    end
  end

endmodule
