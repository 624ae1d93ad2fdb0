* noise_shares  -  each device's share of the input noise at 1 kHz
* ============================================================================
* noise_shares.sp  -  noise contributions at one gain and INP level
* ============================================================================
* The shares are output densities in V/rtHz. Divided by the gain they are
* input densities.

.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/build/cells/sikrail_fbstring.spice
.include $ROOT/build/cells/sikrail_lshift.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

* case under test, set by --at gain=G --at inp=V
.param gain = 1
.param inp  = 0.3

.option rshunt=1e12

vdd   vdd     0 {vdd}
vddd  vddd    0 {vddd}
vref  vdd_ref 0 {vdd}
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

vin   in_s 0 dc {inp} ac 1
rin   in_s inp 1

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1
noise v(out) vin lin 1 1k 1k 1
let en_nv = inoise_spectrum*1e9
echo "en_nv = $&en_nv"
print all
.endc
.end
