* offset  -  untrimmed input offset at 0.3 V, VDD/2 and VDD - 0.3 V
* Follower with the gain-1 TG and the load, one mismatch sample per run.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

.csparam supply = {vdd}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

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

vin   in_s 0 {vdd/2}
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1

* 0.3 V, VDD/2 and VDD - 0.3 V in one sweep, each point from the last
let vcm_low  = 0.3
let vcm_high = supply - 0.3
let vcm_step = supply/2 - 0.3
dc vin $&vcm_low $&vcm_high $&vcm_step
let points = length(v(out))
if points ne 3
  echo "offset: the sweep gave $&points points, 3 expected"
  quit 1
end
let vos = v(out) - v(inp)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vos
.endc
.end
