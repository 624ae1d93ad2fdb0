* noise_shares  -  each device's share of the follower noise at 1 kHz
* Lists every contribution at 0.3 V, 0.9 V and VDD - 0.3 V. The shares are
* output densities in V/rtHz, which equal input densities at gain 1.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail.spice

.csparam supply = {vdd}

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

vin   in_s 0 dc 0.3 ac 1
rin   in_s inp 1

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1
noise v(out) vin lin 1 1k 1k 1
let en_low_nv = inoise_spectrum*1e9
echo "en_low_nv = $&en_low_nv"
print all
alter vin dc = 0.9
noise v(out) vin lin 1 1k 1k 1
let en_mid_nv = inoise_spectrum*1e9
echo "en_mid_nv = $&en_mid_nv"
print all
alter vin dc = supply - 0.3
noise v(out) vin lin 1 1k 1k 1
let en_high_nv = inoise_spectrum*1e9
echo "en_high_nv = $&en_high_nv"
print all
.endc
.end
