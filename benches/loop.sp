* loop  -  loop gain by Tian's method at the op-amp output
* The zero-volt probe sits between the op-amp output (aout) and OUT, so the
* gain-1 TG, the string and fbn are inside the loop.

* leaf cells, so the deck also serves a configuration that lists one of them
.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/build/cells/sikrail_fbstring.spice
.include $ROOT/build/cells/sikrail_lshift.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail.spice

.csparam supply = {vdd}
.csparam logic  = {vddd}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

* enables and taps through 1 kOhm, gain 1 to start
vben  ben_s  0 {vddd}
rben  ben_s  ben  1k
voen  oen_s  0 {vddd}
roen  oen_s  oen  1k
vtap0 tap0_s 0 {vddd}
rtap0 tap0_s tap0 1k
vtap1 tap1_s 0 0
rtap1 tap1_s tap1 1k
vtap2 tap2_s 0 0
rtap2 tap2_s tap2 1k
vtap3 tap3_s 0 0
rtap3 tap3_s tap3 1k

vin   in_s 0 {vdd/2}
rin   in_s inp 50

xdut  inp inn aout out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail_core
cinn  inn 0 0.2p

* probe: voltage and current injection
vprobe out aout dc 0 ac 1
iprobe 0 aout dc 0 ac 0

* load
rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* follower at three common-mode points, then gains 2, 4, 8 at VDD/2 out
let cases = 6
let k = 0
while const.k < const.cases
  if const.k = 0
    alter vin dc = 0.3
    set tag = f03
  end
  if const.k = 1
    alter vin dc = supply/2
    set tag = fmid
  end
  if const.k = 2
    alter vin dc = supply - 0.3
    set tag = fhi
  end
  if const.k = 3
    alter vtap0 dc = 0
    alter vtap1 dc = logic
    alter vin dc = supply/4
    set tag = g2
  end
  if const.k = 4
    alter vtap1 dc = 0
    alter vtap2 dc = logic
    alter vin dc = supply/8
    set tag = g4
  end
  if const.k = 5
    alter vtap2 dc = 0
    alter vtap3 dc = logic
    alter vin dc = supply/16
    set tag = g8
  end

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  let tv = -v(aout)/v(out)
  set vplot = $curplot

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  let i_load = -i(vprobe)
  let i_amp = i_load - 1
  let ti = -i_amp/i_load
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  wrdata loop_{$tag}.dat t
  let const.k = const.k + 1
end
.endc
.end
