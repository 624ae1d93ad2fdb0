* cmrr  -  offset from 0 V to VDD in the bench loop, one mismatch sample per run
* A resistive loop holds OUT near VDD/2 while the common mode sweeps, so the
* figure covers the whole input range including the rails.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice

.csparam supply = {vdd}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

vdd   vdd  0 {vdd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u
ven   en_s 0 {vdd}
ren   en_s en 1k
venb  enb_s 0 0
renb  enb_s enb 1k
voen  oen_s 0 {vdd}
roen  oen_s oen 1k
voenb oenb_s 0 0
roenb oenb_s oenb 1k

vcm   cm 0 1.65
rinp  cm inp 50

* loopref = 2 Vcm - VDD/2 holds OUT at VDD/2 when INN equals INP
eloop loopref half cm 0 2
vhalf half 0 {-vdd/2}
rfb1  out inn 100k
rfb2  inn loopref 100k

xamp  inp inn out iref en enb oen oenb vt vt l2 l2 vdd 0 sikrail_opamp
rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1
save v(inp) v(inn) v(out)
dc vcm 0 $&supply 0.05
let vos = v(inn) - v(inp)
set wr_singlescale
set wr_vecnames
wrdata cmrr.dat vos
.endc
.end
