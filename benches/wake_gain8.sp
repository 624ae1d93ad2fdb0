* wake_gain8  -  OUT against its final value when ready rises, gain 8
* Wakes at gain 8 with OUT at VDD/2 and the load returned to VSS, so OUT
* starts at 0 V and must slew and settle before the sequencer's ready wait
* ends.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice
.include $ROOT/spice/sikrail_seq.spice

.csparam supply = {vdd}
.csparam half = {vddd/2}

* The sleeping macro leaves high-impedance nodes that defeat gmin and source
* stepping, so a small shunt on every node keeps the operating point defined.
.option rshunt=1e12

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

* sequencer stimulus, en off the clock grid
vclk  clk_s 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 500n 0 502n {vddd})
rrst  rst_s rst_n 10k
ven   en_s 0 pwl(0 0 1.03u 0 1.032u {vddd})
ren   en_s en 10k
vg    g_s 0 {vddd}
rg1   g_s gain1 10k
rg0   g_s gain0 10k

xseq  clk rst_n en gain1 gain0 ben oen tap3 tap2 tap1 tap0 ready vddd 0 sikrail_seq

vin   in_s 0 {vdd/16}
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out ret 10k
vret  ret 0 0
cl    out 0 10p

.control
set num_threads = 1
save v(ready) v(out)
tran 20n 20u
meas tran t_ready when v(ready)=$&half rise=1
meas tran out_ready find v(out) at=$&t_ready
meas tran out_final avg v(out) from=18u to=20u
let out_error_at_ready_pct = 100*abs(out_ready - out_final)/out_final
echo "out_error_at_ready_pct = $&out_error_at_ready_pct"
.endc
.end
