* powerdown  -  supply current in power-down with the load in place
* Counted at the macro's VDD and VDDD pins. The reference current comes from a
* supply of its own and is run on and off.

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

* A corner that names no core supply runs with VDDD absent (0 V), so the
* level shifters' VDDD-absent default holds the macro off. A corner's own
* vddd comes after this line and takes its place.
.param vddd = 0

* Both transients start with every supply at 0 V, because the level
* shifters' VDDD-loss detector takes its state from the power-up ramp. VDD
* rises over 1 us and VDDD follows from 2 to 3 us.
vdd   vdd  0 pwl(0 0 1u {vdd})
vddd  vddd 0 pwl(0 0 2u 0 3u {vddd})
vref  vdd_ref 0 pwl(0 0 1u {vdd})
iref  vdd_ref iref 2u

* every enable and tap low through 1 kOhm
rben  ben  0 1k
roen  oen  0 1k
rtap0 tap0 0 1k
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
save i(vdd) i(vddd)
let on_na = 0
let off_na = 0
let vdd_na = 0
let vddd_na = 0
tran 50n 20u
meas tran idd_on avg i(vdd) from=10u to=20u
meas tran iddd_on avg i(vddd) from=10u to=20u
let const.on_na = -(idd_on + iddd_on)*1e9
let const.vdd_na = -idd_on*1e9
let const.vddd_na = -iddd_on*1e9
alter iref dc = 0
tran 50n 20u
meas tran idd_off avg i(vdd) from=10u to=20u
meas tran iddd_off avg i(vddd) from=10u to=20u
let const.off_na = -(idd_off + iddd_off)*1e9
setplot const
let idd_pd_na = on_na
if off_na > on_na
  let idd_pd_na = off_na
end
echo "idd_pd_na = $&idd_pd_na"
echo "idd_pd_iref_on_na = $&on_na"
echo "idd_pd_iref_off_na = $&off_na"
echo "idd_pd_vdd_na = $&vdd_na"
echo "idd_pd_vddd_na = $&vddd_na"
.endc
.end
