* ============================================================================
* sikrail_seq.spice  -  Sequencer in d_cosim with stdcell drivers
* ============================================================================
* The bridges are referenced to node 0, so VSS must be the bench ground.
* build/ctrl/sikrail_ctrl.vvp comes from `make ctrl`.

.subckt sikrail_seq CLK RST_N EN GAIN1 GAIN0 BIAS_EN OUT_EN TAP3 TAP2 TAP1 TAP0
+ READY VDDD VSS

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* The bench drives each pin through its own source impedance, so a kit buffer
* gives the pin a real load and hands the bridge a clean edge.

Xclk   clk_b   CLK   VDDD VSS sg13g2_buf_1
Xrst   rst_b   RST_N VDDD VSS sg13g2_buf_1
Xen    en_b    EN    VDDD VSS sg13g2_buf_1
Xgain1 gain1_b GAIN1 VDDD VSS sg13g2_buf_1
Xgain0 gain0_b GAIN0 VDDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The bridges default to 1 ns of delay, so every delay and edge is set here.
* Vector bits map to the module's ports in order, MSB first.

Ain [clk_b rst_b en_b gain1_b gain0_b]
+   [clk_d rst_d en_d gain1_d gain0_d] seq_in
Actrl [clk_d rst_d en_d gain1_d gain0_d]
+     [bias_d out_d tap3_d tap2_d tap1_d tap0_d ready_d] seq_logic
Aout [bias_d out_d tap3_d tap2_d tap1_d tap0_d ready_d]
+    [bias_a out_a tap3_a tap2_a tap1_a tap0_a ready_a] seq_out

.model seq_in    adc_bridge in_low={vddd/2} in_high={vddd/2}
+                rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng"
+                sim_args=["$ROOT/build/ctrl/sikrail_ctrl.vvp"] delay=100p
.model seq_out   dac_bridge out_low=0 out_high={vddd} out_undef=0
+                t_rise=200p t_fall=200p

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

Xbias  BIAS_EN bias_a  VDDD VSS sg13g2_buf_2
Xout   OUT_EN  out_a   VDDD VSS sg13g2_buf_2
Xtap3  TAP3    tap3_a  VDDD VSS sg13g2_buf_2
Xtap2  TAP2    tap2_a  VDDD VSS sg13g2_buf_2
Xtap1  TAP1    tap1_a  VDDD VSS sg13g2_buf_2
Xtap0  TAP0    tap0_a  VDDD VSS sg13g2_buf_2
Xready READY   ready_a VDDD VSS sg13g2_buf_2

.ends sikrail_seq
