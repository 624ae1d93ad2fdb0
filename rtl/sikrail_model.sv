// ============================================================================
// sikrail_model.sv  -  Sikrail real-number op-amp model
// ============================================================================

`timescale 1ns/1ps

// Every figure of the circuit comes from the parameter file named by the
// plusarg +model_params, written by model/sikrail_model.py from block runs
// at one corner. Voltages are in V, currents in A, times in s, frequencies
// in Hz. The loop is
//
//   vd   = INP - FBN - vstat(OUT)
//   i    = isr * tanh(gm(INP) * vd / isr)         isr: rise or fall slew current
//   dP/dt   = 2 pi fp(INP) * (i - P)              folding-node pole
//   dQ/dt   = 2 pi fq(INP) * (P - Q)              its doublet: P at low frequency,
//   ig   = P + (bf(INP) - 1) * (P - Q)            bf * P at high frequency
//   dR/dt   = 2 pi fr(INP) * (ig - R)             second doublet (the mirror's
//   if   = ig + (br(INP) - 1) * (ig - R)          zero and the pole at PDN)
//   dL/dt   = 2 pi fd(OUT) * (if - L)             Miller doublet: if at low
//   ib   = if + (boost(OUT) - 1) * (if - L)       frequency, boost * if at high
//   dV/dt   = ib / cm(OUT)                        Miller integrator
//   W    = V + tz(OUT) * ib / cm(OUT)             zero
//   dOUT/dt = 2 pi f2(OUT) * (W - OUT)            non-dominant pole
//   FBN  = REF + beta(TAP) * (OUT - REF)          INN while no tap is on
//
// vstat is the static input needed to hold OUT (finite gain, offset against
// common mode and the output stage's headroom), so the integrator itself has
// no leak. While OUT_EN is low, or before the bias has settled, OUT is
// high-impedance and follows the load (r_load, c_load to v_load). Once both
// are high, the output gates leave their clamp after a dead time that grows
// from t_release, with OUT at its target, to t_release_fall or
// t_release_rise, with OUT half a supply above or below it.

module sikrail_model #(
  parameter real STEP_NS = 1.0    // integration step
) (
  input  real        INP,
  input  real        INN,
  input  real        REF,
  output real        OUT,
  input  logic       BIAS_EN,
  input  logic       OUT_EN,
  input  logic [3:0] TAP
);

  localparam int  ROWS = 128;
  localparam real PI   = 3.14159265358979;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  real vdd, r_load, c_load, v_load;
  real slew_rise, slew_fall;
  real t_bias, t_release, t_release_fall, t_release_rise;
  real beta [4];

  // gm, folding-node pole and its doublet against common mode
  int  gm_rows;
  real gm_vcm [ROWS];
  real gm_s   [ROWS];
  int  fold_rows;
  real fold_vcm  [ROWS];
  real fold_fp   [ROWS];
  real fold_boost[ROWS];
  real fold_fq   [ROWS];
  real fold_boost2[ROWS];
  real fold_fq2   [ROWS];

  // Miller capacitance, doublet, non-dominant pole and zero against OUT
  int  level_rows;
  real level_v    [ROWS];
  real level_cm   [ROWS];
  real level_boost[ROWS];
  real level_fd   [ROWS];
  real level_f2   [ROWS];
  real level_tz   [ROWS];

  // static input against OUT
  int  static_rows;
  real static_out[ROWS];
  real static_vd [ROWS];

  localparam int GM = 0, CM = 1, BOOST = 2, FD = 3, F2 = 4, TZ = 5, STATIC = 6,
                 FP = 7, FOLD_BOOST = 8, FQ = 9, FOLD_BOOST2 = 10, FQ2 = 11, CURVES = 12;

  function automatic real abscissa(input int curve, input int row);
    case (curve)
      GM:                   return gm_vcm[row];
      STATIC:               return static_out[row];
      FP, FOLD_BOOST, FQ, FOLD_BOOST2, FQ2: return fold_vcm[row];
      default:              return level_v[row];
    endcase
  endfunction

  function automatic real ordinate(input int curve, input int row);
    case (curve)
      GM:      return gm_s[row];
      CM:      return level_cm[row];
      BOOST:   return level_boost[row];
      FD:      return level_fd[row];
      F2:      return level_f2[row];
      TZ:      return level_tz[row];
      FP:         return fold_fp[row];
      FOLD_BOOST: return fold_boost[row];
      FQ:         return fold_fq[row];
      FOLD_BOOST2: return fold_boost2[row];
      FQ2:         return fold_fq2[row];
      default: return static_vd[row];
    endcase
  endfunction

  // Linear between rows and held beyond the ends. The search starts at the
  // row last used, because x moves little from one step to the next.
  int last [CURVES];

  function automatic real lookup(input int curve, input real x);
    int  rows, row;
    real x0, x1;
    case (curve)
      GM:                 rows = gm_rows;
      STATIC:             rows = static_rows;
      FP, FOLD_BOOST, FQ, FOLD_BOOST2, FQ2: rows = fold_rows;
      default:            rows = level_rows;
    endcase
    row  = last[curve];
    while (row > 0 && x < abscissa(curve, row)) row--;
    while (row < rows - 2 && x >= abscissa(curve, row + 1)) row++;
    last[curve] = row;
    x0 = abscissa(curve, row);
    x1 = abscissa(curve, row + 1);
    if (x <= x0) return ordinate(curve, row);
    if (x >= x1) return ordinate(curve, row + 1);
    return ordinate(curve, row) +
           (ordinate(curve, row + 1) - ordinate(curve, row)) * (x - x0) / (x1 - x0);
  endfunction

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------
  // Scalars are "name value", table rows "gm VCM S", "fold VCM HZ 1 HZ 1 HZ",
  // "level OUT F 1 HZ HZ S", "static OUT V" and "tap INDEX RATIO", each table
  // in rising order.

  task automatic read_parameters;
    string path, line, key;
    int    file, fields, row, seen, index;
    real   a, b, c, d, e, f, g;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "sikrail_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sikrail_model: cannot open %s", path);

    seen = 0;
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %f %f %f %f %f %f %f", key, a, b, c, d, e, f, g);
      if (fields <= 0 || key.substr(0, 0) == "#") continue;
      if (fields < 2) $fatal(1, "sikrail_model: bad line in %s: %s", path, line);
      if      (key == "vdd")       begin vdd       = a; seen |= 1;   end
      else if (key == "r_load")    begin r_load    = a; seen |= 2;   end
      else if (key == "c_load")    begin c_load    = a; seen |= 4;   end
      else if (key == "v_load")    begin v_load    = a; seen |= 8;   end
      else if (key == "slew_rise") begin slew_rise = a; seen |= 16;  end
      else if (key == "slew_fall") begin slew_fall = a; seen |= 32;  end
      else if (key == "t_bias")    begin t_bias    = a; seen |= 64;  end
      else if (key == "t_release") begin t_release = a; seen |= 128; end
      else if (key == "t_release_fall") begin t_release_fall = a; seen |= 4096; end
      else if (key == "t_release_rise") begin t_release_rise = a; seen |= 8192; end
      else if (key == "tap") begin
        index = int'(a);
        if (fields != 3 || index < 0 || index > 3)
          $fatal(1, "sikrail_model: bad line in %s: %s", path, line);
        beta[index] = b;
        seen |= 256 << index;
      end
      else if (key == "gm") begin
        if (fields != 3 || gm_rows == ROWS)
          $fatal(1, "sikrail_model: bad line in %s: %s", path, line);
        gm_vcm[gm_rows] = a;
        gm_s[gm_rows]   = b;
        gm_rows++;
      end
      else if (key == "fold") begin
        if (fields != 7 || fold_rows == ROWS)
          $fatal(1, "sikrail_model: bad line in %s: %s", path, line);
        fold_vcm[fold_rows]    = a;
        fold_fp[fold_rows]     = b;
        fold_boost[fold_rows]  = c;
        fold_fq[fold_rows]     = d;
        fold_boost2[fold_rows] = e;
        fold_fq2[fold_rows]    = f;
        fold_rows++;
      end
      else if (key == "level") begin
        if (fields != 7 || level_rows == ROWS)
          $fatal(1, "sikrail_model: bad line in %s: %s", path, line);
        level_v[level_rows]     = a;
        level_cm[level_rows]    = b;
        level_boost[level_rows] = c;
        level_fd[level_rows]    = d;
        level_f2[level_rows]    = e;
        level_tz[level_rows]    = f;
        level_rows++;
      end
      else if (key == "static") begin
        if (fields != 3 || static_rows == ROWS)
          $fatal(1, "sikrail_model: bad line in %s: %s", path, line);
        static_out[static_rows] = a;
        static_vd[static_rows]  = b;
        static_rows++;
      end
      else $fatal(1, "sikrail_model: unknown key in %s: %s", path, line);
    end
    $fclose(file);

    if (seen != 'h3fff) $fatal(1, "sikrail_model: %s lacks scalars or taps (%h)", path, seen);
    if (gm_rows < 2 || fold_rows < 2 || level_rows < 2 || static_rows < 2)
      $fatal(1, "sikrail_model: %s has fewer than two rows in a table", path);
    if (!(slew_rise > 0 && slew_fall > 0 && r_load > 0 && c_load > 0))
      $fatal(1, "sikrail_model: %s has a slew current or load that is not positive", path);

    // the load's return may be moved by a bench
    void'($value$plusargs("model_load=%f", v_load));
  endtask

  // --------------------------------------------------------------------------
  // Wake-up
  // --------------------------------------------------------------------------
  // The dead time starts when OUT_EN rises or the bias settles, whichever is
  // later, and is fixed then from how far OUT stands from its target.

  realtime bias_rise;
  real     release_start, dead_time;
  logic    releasing, driving;

  always @(posedge BIAS_EN) bias_rise = $realtime;

  function automatic real dead(input real offset);
    real share;
    share = 2.0 * (offset >= 0 ? offset : -offset) / vdd;
    if (share > 1.0) share = 1.0;
    return t_release + share * ((offset >= 0 ? t_release_fall : t_release_rise) - t_release);
  endfunction

  // --------------------------------------------------------------------------
  // Loop
  // --------------------------------------------------------------------------

  real fbn, vd, drive, current, folded, fold_slow, fold_mid, fold_slow2, fold_out;
  real slow, boosted, miller, lead;
  real beta_on;
  int  taps_on;

  initial begin
    foreach (last[curve]) last[curve] = 0;
    gm_rows      = 0;
    fold_rows    = 0;
    level_rows   = 0;
    static_rows  = 0;
    read_parameters();
    bias_rise    = 0;
    releasing    = 1'b0;
    OUT          = v_load;
    miller       = v_load;
    slow         = 0;
    folded       = 0;
    fold_slow    = 0;
    fold_slow2   = 0;
  end

  always #(STEP_NS) begin
    real step, settle, now;
    step = STEP_NS * 1e-9;
    now  = $realtime * 1e-9;

    taps_on = 0;
    beta_on = 0;
    for (int k = 0; k < 4; k++)
      if (TAP[k]) begin
        taps_on++;
        beta_on += beta[k];
      end
    fbn = taps_on == 0 ? INN : REF + beta_on / taps_on * (OUT - REF);

    // release
    if (!(BIAS_EN && OUT_EN)) begin
      releasing = 1'b0;
      driving   = 1'b0;
    end else if (!releasing && now >= bias_rise * 1e-9 + t_bias) begin
      releasing     = 1'b1;
      release_start = now;
      dead_time     = dead(taps_on == 0 ? OUT - INP
                                        : OUT - REF - (INP - REF) * taps_on / beta_on);
    end
    if (releasing && now >= release_start + dead_time) driving = 1'b1;

    if (driving) begin
      vd      = INP - fbn - lookup(STATIC, OUT);
      drive   = lookup(GM, INP) * vd;
      current = drive >= 0 ? slew_rise * $tanh(drive / slew_rise)
                           : slew_fall * $tanh(drive / slew_fall);
      folded    = folded + (current - folded)
                  * (1.0 - $exp(-2.0 * PI * lookup(FP, INP) * step));
      fold_slow = fold_slow + (folded - fold_slow)
                  * (1.0 - $exp(-2.0 * PI * lookup(FQ, INP) * step));
      fold_mid  = folded + (lookup(FOLD_BOOST, INP) - 1.0) * (folded - fold_slow);
      fold_slow2 = fold_slow2 + (fold_mid - fold_slow2)
                   * (1.0 - $exp(-2.0 * PI * lookup(FQ2, INP) * step));
      fold_out  = fold_mid + (lookup(FOLD_BOOST2, INP) - 1.0) * (fold_mid - fold_slow2);
      slow    = slow + (fold_out - slow) * (1.0 - $exp(-2.0 * PI * lookup(FD, OUT) * step));
      boosted = fold_out + (lookup(BOOST, OUT) - 1.0) * (fold_out - slow);
      miller  = miller + boosted * step / lookup(CM, OUT);
      if (miller > static_out[static_rows - 1]) miller = static_out[static_rows - 1];
      if (miller < static_out[0])               miller = static_out[0];
      lead    = miller + lookup(TZ, OUT) * boosted / lookup(CM, OUT);
      settle  = 1.0 - $exp(-2.0 * PI * lookup(F2, OUT) * step);
      OUT     = OUT + (lead - OUT) * settle;
    end else begin
      settle  = 1.0 - $exp(-step / (r_load * c_load));
      OUT     = OUT + (v_load - OUT) * settle;
      miller    = OUT;
      slow      = 0;
      folded    = 0;
      fold_slow = 0;
      fold_slow2 = 0;
    end
  end

endmodule
