* Full-scale step settling
* ============================================================================
* settling.sp  -  full-scale input steps at gains 1 and 8
* ============================================================================

.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/build/cells/sikrail_fbstring.spice
.include $ROOT/build/cells/sikrail_lshift.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

* gain under test, changed by alterparam
.param gain = 1

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

* The 0.01 % band is 0.27 mV of the 2.7 V step at 3.0 V. The configuration's
* reltol of 1e-4 moved OUT by up to 0.24 mV there and 50 ns time steps by
* 0.31 mV, so reltol is 1e-5 and the transient's step at most 10 ns, which
* keep OUT within 0.07 mV of runs at reltol 1e-6 or with 2 ns steps.
* abstol and vntol keep their defaults (1 pA, 1 uV).
.option reltol=1e-5

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd   vdd     0 {vdd}
vddd  vddd    0 {vddd}
vref  vdd_ref 0 {vdd}

* ----------------------------------------------------------------------------
* Macro under test
* ----------------------------------------------------------------------------

iref  vdd_ref iref 2u

vben  ben_s  0 {vddd}
rben  ben_s  ben  1k
voen  oen_s  0 {vddd}
roen  oen_s  oen  1k
vtap0 tap0_s 0 {gain == 1 ? vddd : 0}
rtap0 tap0_s tap0 1k
vtap1 tap1_s 0 {gain == 2 ? vddd : 0}
rtap1 tap1_s tap1 1k
vtap2 tap2_s 0 {gain == 4 ? vddd : 0}
rtap2 tap2_s tap2 1k
vtap3 tap3_s 0 {gain == 8 ? vddd : 0}
rtap3 tap3_s tap3 1k

* OUT from 0.15 V to VDD - 0.15 V and back, 10 ns edges through 50 Ohm
vin   in_s 0 pwl(0 {0.15/gain} 2u {0.15/gain} 2.01u {(vdd - 0.15)/gain}
+                32u {(vdd - 0.15)/gain} 32.01u {0.15/gain} 62u {0.15/gain})
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

* load
rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

* Newton starts near the low level. The output gates and the Miller zeros'
* nodes near their working levels keep its first steps from driving the
* string's resistors past their model's range (vmax warnings).
.nodeset v(inn)={0.15/gain} v(out)=0.15
.nodeset v(xdut.xcore.xamp.op)={vdd - 0.8} v(xdut.xcore.xamp.on)=0.95
.nodeset v(xdut.xcore.xamp.xout.zp)={vdd - 0.8} v(xdut.xcore.xamp.xout.zn)=0.95

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save v(in_s) v(out)

* Each record runs from 1 us before its edge to the next edge. The
* measurement needs OUT inside its band over the second half of the 30 us
* after the edge, so that it is known to stay there.
foreach gain 1 8
  alterparam gain = $gain
  reset
  tran 10n 62u 0 10n
  let rise_end = floor(mean(time lt 32u)*length(time) + 0.5) - 1
  let fall_begin = floor(mean(time lt 31u)*length(time) + 0.5)
  let rise_begin = floor(mean(time lt 1u)*length(time) + 0.5)
  let last = length(time) - 1
  let t_rise = time[$&rise_begin,$&rise_end]
  let src_rise = v(in_s)[$&rise_begin,$&rise_end]
  let out_rise = v(out)[$&rise_begin,$&rise_end]
  let t_fall = time[$&fall_begin,$&last]
  let src_fall = v(in_s)[$&fall_begin,$&last]
  let out_fall = v(out)[$&fall_begin,$&last]
  set run = $curplot

  setplot new
  let t = {$run}.t_rise
  let src = {$run}.src_rise
  let out = {$run}.out_rise
  setscale t
  wrdata settling_g{$gain}_rise.dat src out
  setplot new
  let t = {$run}.t_fall
  let src = {$run}.src_fall
  let out = {$run}.out_fall
  setscale t
  wrdata settling_g{$gain}_fall.dat src out
end
.endc
.end
