* noise  -  input noise density at 1 kHz as a follower
* Worst of the common-mode points from 0.3 V to VDD - 0.3 V in 0.1 V steps.

.include $ROOT/spice/sikrail_opamp.spice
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

* the source resistor is excluded from the input noise by keeping it small
vin   in_s 0 dc {vdd/2} ac 1
rin   in_s inp 1

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1
let points = floor((supply - 0.6)/0.1 + 1e-6) + 1
let vcm = 0.3 + vector(points)*0.1
let en = vector(points)*0
let k = 0
while const.k < const.points
  alter vin dc = const.vcm[const.k]
  noise v(out) vin lin 1 1k 1k
  let const.en[const.k] = inoise_spectrum
  let const.k = const.k + 1
end
setplot const
setscale vcm
set wr_singlescale
set wr_vecnames
wrdata noise.dat en

* density at the worst point, for the datasheet, from the spectrum plot
* that comes ahead of the integrated one
let worst = vcm[0]
let k = 0
while const.k < const.points
  if const.en[const.k] >= vecmax(const.en)
    let const.worst = const.vcm[const.k]
  end
  let const.k = const.k + 1
end
alter vin dc = const.worst
noise v(out) vin dec 10 10 10meg
setplot previous
wrdata noise_density.dat inoise_spectrum
echo "noise_density_vcm $&const.worst"
.endc
.end
