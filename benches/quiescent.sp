* quiescent  -  supply current at gain 8, output at VDD/2, unloaded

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

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

vben  ben_s  0 {vddd}
rben  ben_s  ben  1k
voen  oen_s  0 {vddd}
roen  oen_s  oen  1k
vtap3 tap3_s 0 {vddd}
rtap3 tap3_s tap3 1k
rtap0 tap0 0 1k
rtap1 tap1 0 1k
rtap2 tap2 0 1k

vin   in_s 0 {vdd/16}
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p
cl    out 0 10p

.control
set num_threads = 1
save i(vdd) i(vddd) v(out)
tran 20n 30u
meas tran idd avg i(vdd) from=20u to=30u
meas tran iddd avg i(vddd) from=20u to=30u
meas tran vout avg v(out) from=20u to=30u
let idd_q_ua = -(idd + iddd)*1e6
echo "idd_q_ua = $&idd_q_ua"
echo "vout_v = $&vout"
.endc
.end
