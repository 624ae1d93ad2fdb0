* seq_check: sequencer wake-up, gain change and power-down through d_cosim
* ============================================================================
* seq_check.sp  -  Sequencer order and timing at the stdcell pins
* ============================================================================

.include $ROOT/spice/sikrail_seq.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
* en and gain change off the clock grid, so the synchroniser delay is seen.

Vddd    vddd    0 {vddd}

Vclk    clk_s   0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
Vrst    rst_s   0 pwl(0 0 500n 0 502n {vddd})
Ven     en_s    0 pwl(0 0 1.03u 0 1.032u {vddd} 16.04u {vddd} 16.042u 0)
Vgain1  gain1_s 0 pwl(0 0 11.02u 0 11.022u {vddd})
Vgain0  gain0_s 0 pwl(0 0 11.02u 0 11.022u {vddd})

Rclk    clk_s   clk   1k
Rrst    rst_s   rst_n 10k
Ren     en_s    en    10k
Rgain1  gain1_s gain1 10k
Rgain0  gain0_s gain0 10k

* ----------------------------------------------------------------------------
* Sequencer and loads
* ----------------------------------------------------------------------------

Xseq clk rst_n en gain1 gain0 bias_en out_en tap3 tap2 tap1 tap0 ready vddd 0
+    sikrail_seq

Cbias  bias_en 0 10f
Cout   out_en  0 10f
Ctap3  tap3    0 10f
Ctap2  tap2    0 10f
Ctap1  tap1    0 10f
Ctap0  tap0    0 10f
Cready ready   0 10f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* A measure that fails leaves its vector undefined, and the let that uses it
* then stops the run.

.control
save en gain0 bias_en out_en tap3 tap0 ready vddd
tran 0.2n 17u

let half = v(vddd)[0] / 2

* wake-up at gain 1
meas tran en_rise      when v(en)=$&half      rise=1
meas tran bias_rise    when v(bias_en)=$&half rise=1
meas tran out_rise     when v(out_en)=$&half  rise=1
meas tran ready_rise   when v(ready)=$&half   rise=1

* gain 1 to 8
meas tran gain_rise    when v(gain0)=$&half   rise=1
meas tran ready_fall   when v(ready)=$&half   fall=1
meas tran tap3_rise    when v(tap3)=$&half    rise=1
meas tran tap0_fall    when v(tap0)=$&half    fall=1
meas tran ready_back   when v(ready)=$&half   rise=2

* power-down
meas tran en_fall      when v(en)=$&half      fall=1
meas tran out_fall     when v(out_en)=$&half  fall=1
meas tran bias_fall    when v(bias_en)=$&half fall=1
meas tran ready_off    when v(ready)=$&half   fall=2
meas tran tap3_fall    when v(tap3)=$&half    fall=1
meas tran taps_left    max v(tap3) from=16.9u to=17u

let t_bias_en_us             = (bias_rise - en_rise) * 1e6
let t_out_en_us              = (out_rise - en_rise) * 1e6
let t_ready_us               = (ready_rise - en_rise) * 1e6
let t_gain_ready_fall_ns     = (ready_fall - gain_rise) * 1e9
let ready_fall_before_tap_ns = (tap3_rise - ready_fall) * 1e9
let tap_overlap_ns           = (tap0_fall - tap3_rise) * 1e9
let t_gain_ready_us          = (ready_back - gain_rise) * 1e6
let t_out_en_off_ns          = (out_fall - en_fall) * 1e9
let ready_before_out_ns      = (out_fall - ready_off) * 1e9
let bias_after_out_ns        = (bias_fall - out_fall) * 1e9
let tap_after_bias_ns        = (tap3_fall - bias_fall) * 1e9
let taps_left_mv             = taps_left * 1e3

echo "t_bias_en_us = $&t_bias_en_us"
echo "t_out_en_us = $&t_out_en_us"
echo "t_ready_us = $&t_ready_us"
echo "t_gain_ready_fall_ns = $&t_gain_ready_fall_ns"
echo "ready_fall_before_tap_ns = $&ready_fall_before_tap_ns"
echo "tap_overlap_ns = $&tap_overlap_ns"
echo "t_gain_ready_us = $&t_gain_ready_us"
echo "t_out_en_off_ns = $&t_out_en_off_ns"
echo "ready_before_out_ns = $&ready_before_out_ns"
echo "bias_after_out_ns = $&bias_after_out_ns"
echo "tap_after_bias_ns = $&tap_after_bias_ns"
echo "taps_left_mv = $&taps_left_mv"
.endc

.end
