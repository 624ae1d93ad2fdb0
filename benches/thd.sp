* thd  -  10 kHz follower sine from 0.15 V to VDD - 0.15 V into the load

* leaf cells, so the deck also serves a configuration that lists one of them
.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/build/cells/sikrail_fbstring.spice
.include $ROOT/build/cells/sikrail_lshift.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

* The core supply at its nominal 1.2 V where a corner names none. A
* corner's own vddd comes after this line and takes its place.
.param vddd = 1.2

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

vben  ben_s  0 {vddd}
rben  ben_s  ben  1k
voen  oen_s  0 {vddd}
roen  oen_s  oen  1k
vtap0 tap0_s 0 {vddd}
rtap0 tap0_s tap0 1k
rtap1 tap1 0 1k
rtap2 tap2 0 1k
rtap3 tap3 0 1k

vin   in_s 0 sin({vdd/2} {vdd/2 - 0.15} 10k)
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1
save v(out)
tran 100n 560u 100u 100n
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(out)
.endc
.end
