* Supply rejection from VDD
* ============================================================================
* psrr.sp  -  VDD to OUT at gains 1 and 8, OUT at VDD/2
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

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Only VDD carries the AC signal. The reference current, the input level and
* the load's return have quiet sources of their own.

vdd   vdd     0 dc {vdd} ac 1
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

vin   in_s 0 {vdd/2/gain}
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

* load
rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

* start near the answer, as in the loop bench
.nodeset v(inn)={vdd/2/gain} v(out)={vdd/2}
.nodeset v(xdut.xcore.xamp.op)={vdd - 0.9} v(xdut.xcore.xamp.on)=0.8
.nodeset v(xdut.xcore.xamp.xout.zp)={vdd - 0.9} v(xdut.xcore.xamp.xout.zn)=0.8

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out)

foreach gain 1 8
  alterparam gain = $gain
  reset
  ac dec 10 1k 10meg
  let ratio = v(out)/v(vdd)
  wrdata psrr_g{$gain}.dat ratio
end
.endc
.end
