* function  -  closed-loop gain at gains 1, 2, 4 and 8, woken by the sequencer
* Wakes at gain 1 with INP at 0.3 V, steps INP to VDD - 0.3 V and back, then
* changes gain 1 to 8 and 8 to 1 at INP 0.3 V, and measures gains 1, 2, 4, 8
* from two settled input levels each. Levels last 6 us, 8 us at gain 8, and
* are averaged over their last 2 us. Gain 8 settles with a time constant near
* 0.6 us at ss_hot, so its levels get the longer span.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice
.include $ROOT/spice/sikrail_seq.spice

.csparam supply = {vdd}

* The sleeping macro leaves high-impedance nodes that defeat gmin and source
* stepping, so a small shunt on every node keeps the operating point defined.
.option rshunt=1e12

* The default charge tolerance (10 fC) makes every one of the 1700 clock edges
* in the sequencer's buffers a run of ps steps, and 10 pC gives ns steps. The
* settled levels do not depend on the step, and they matched a run with the
* default within 1 uV at tt and ss_hot.
.option chgtol=1e-11

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

* sequencer stimulus
vclk  clk_s 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 500n 0 502n {vddd})
rrst  rst_s rst_n 10k
ven   en_s 0 pwl(0 0 1.03u 0 1.032u {vddd})
ren   en_s en 10k

* gain code 0, 3, 0, 1, 2, 3 at 12, 30, 54, 66, 78 and 90 us
vg1   g1_s 0 pwl(0 0 30u 0 30.002u {vddd} 54u {vddd} 54.002u 0
+                78u 0 78.002u {vddd})
rg1   g1_s gain1 10k
vg0   g0_s 0 pwl(0 0 30u 0 30.002u {vddd} 54u {vddd} 54.002u 0
+                66u 0 66.002u {vddd} 78u {vddd} 78.002u 0 90u 0 90.002u {vddd})
rg0   g0_s gain0 10k

xseq  clk rst_n en gain1 gain0 ben oen tap3 tap2 tap1 tap0 ready vddd 0 sikrail_seq

* input levels, 100 ns edges through 50 Ohm
vin   in_s 0 pwl(0 0.3 18u 0.3 18.1u {vdd - 0.3} 24u {vdd - 0.3} 24.1u 0.3
+                38u 0.3 38.1u 0.1 46u 0.1 46.1u 0.3
+                60u 0.3 60.1u {0.75*vdd} 66u {0.75*vdd} 66.1u {0.125*vdd}
+                72u {0.125*vdd} 72.1u {0.375*vdd} 78u {0.375*vdd} 78.1u {0.0625*vdd}
+                84u {0.0625*vdd} 84.1u {0.1875*vdd} 90u {0.1875*vdd} 90.1u {0.03125*vdd}
+                98u {0.03125*vdd} 98.1u {0.09375*vdd})
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1
save v(out) v(inp)
tran 50n 106u
compose gains values 1 1 1 8 8 8 1 1 2 2 4 4 8 8
compose ends_us values 18 24 30 38 46 54 60 66 72 78 84 90 98 106
let k = 0
while k < 14
  let t_end = ends_us[k]*1e-6
  let t_begin = t_end - 2u
  let gain = gains[k]
  meas tran vo avg v(out) from=$&t_begin to=$&t_end
  meas tran vi avg v(inp) from=$&t_begin to=$&t_end
  meas tran vhi max v(out) from=$&t_begin to=$&t_end
  meas tran vlo min v(out) from=$&t_begin to=$&t_end
  let vpp = vhi - vlo
  echo "fnlevel $&gain $&vi $&vo $&vpp"
  unlet vo vi vhi vlo vpp
  let k = k + 1
end
.endc
.end
