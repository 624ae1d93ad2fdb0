* Gain-1 TG width sweep
* ============================================================================
* tg_width.sp  -  follower phase margin against the gain-1 TG width
* ============================================================================

.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/build/cells/sikrail_lshift.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/benches/fbstring_variant.spice

.param clead    = 2.2p
.param tg_width = 1

.csparam supply = {vdd}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Follower at VDD/2
* ----------------------------------------------------------------------------

vdd   vdd     0 {vdd}
vddd  vddd    0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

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

xdut  inp inn aout out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 core_variant
cinn  inn 0 0.2p

* probe
vprobe out aout dc 0 ac 1
iprobe 0 aout dc 0 ac 0

* load
rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

* start near the answer
.nodeset v(inn)={vdd/2} v(out)={vdd/2} v(aout)={vdd/2}

.control
set num_threads = 1

compose widths values 0.5 1 2
let k = 0
foreach tag w0p5 w1p0 w2p0
  let width = widths[k]
  alterparam tg_width = $&width
  reset

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  let tv = -v(aout)/v(out)
  set vplot = $curplot

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  let i_load = -i(vprobe)
  let ti = -(i_load - 1)/i_load
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)

  * Every ac opens a new plot, so a failed measure finds no stale value
  * there and stops the run.
  let magnitude = mag(t)
  let phase = cph(t)*180/pi
  if abs(phase[0]) > 45
    echo "Error: loop gain not positive at 1 Hz ($tag)"
  end
  meas ac ugf_hz when magnitude=1 fall=1
  meas ac phase_deg find phase at=$&ugf_hz
  let ugf_mhz = ugf_hz/1e6
  let pm_deg = 180 + phase_deg
  echo "ugf_mhz_$tag = $&ugf_mhz"
  echo "pm_deg_$tag = $&pm_deg"

  setplot const
  let k = k + 1
end
.endc
.end
