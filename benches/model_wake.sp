* model_wake  -  bias settling and output release for the op-amp model
* The macro runs as a follower at VDD/2 into its load. BIAS_EN rises at
* 0.5 us and OUT_EN at 6.5 us, both at the macro's 1.2 V pins through 1 kOhm.
* OUT_EN then falls and rises again twice, with the load returned to VDD and
* then to VSS, so OUT starts from each rail. The model's script adds the
* corner's header and cells ahead of this deck.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

* The sleeping macro leaves high-impedance nodes that defeat gmin and source
* stepping, so a small shunt on every node keeps the operating point defined.
.option rshunt=1e12 klu

vdd   vdd     0 {vdd}
vddd  vddd    0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

vben  ben_s  0 pwl(0 0 0.5u 0 0.5002u {vddd})
rben  ben_s  ben  1k
voen  oen_s  0 pwl(0 0 6.5u 0 6.5002u {vddd} 10u {vddd} 10.0002u 0 12u 0 12.0002u {vddd}
+                  16u {vddd} 16.0002u 0 18u 0 18.0002u {vddd})
roen  oen_s  oen  1k
vtap0 tap0_s 0 {vddd}
rtap0 tap0_s tap0 1k
rtap1 tap1   0    1k
rtap2 tap2   0    1k
rtap3 tap3   0    1k

vin   in_s 0 {vdd/2}
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out mid 10k
vmid  mid 0 pwl(0 {vdd/2} 10u {vdd/2} 10.01u {vdd} 16u {vdd} 16.01u 0)
cl    out 0 10p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save v(ben) v(oen) v(out) v(xdut.xcore.xamp.op) v(xdut.xcore.xamp.on) i(vdd)
tran 5n 22u
let ben = v(ben)
let oen = v(oen)
let out = v(out)
let op = v(xdut.xcore.xamp.op)
let on = v(xdut.xcore.xamp.on)
let idd = -i(vdd)
wrdata model_wake.dat ben oen out op on idd
.endc
.end
