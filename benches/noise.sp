* noise  -  input noise density at 1 kHz at every gain
* ============================================================================
* noise.sp  -  input noise at 1 kHz, gains 1 to 8, REF at VSS
* ============================================================================

.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/build/cells/sikrail_fbstring.spice
.include $ROOT/build/cells/sikrail_lshift.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

.csparam supply = {vdd}
.csparam logic  = {vddd}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------

vdd   vdd     0 {vdd}
vddd  vddd    0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

vben  ben_s  0 {vddd}
rben  ben_s  ben  1k
voen  oen_s  0 {vddd}
roen  oen_s  oen  1k

* taps, set for each gain in the control block
vtap0 tap0_s 0 {vddd}
rtap0 tap0_s tap0 1k
vtap1 tap1_s 0 0
rtap1 tap1_s tap1 1k
vtap2 tap2_s 0 0
rtap2 tap2_s tap2 1k
vtap3 tap3_s 0 0
rtap3 tap3_s tap3 1k

* ----------------------------------------------------------------------------
* Macro under test
* ----------------------------------------------------------------------------
* The source resistor is kept at 1 Ohm so that its own noise stays out of
* the input figure.

vin   in_s 0 dc {vdd/2} ac 1
rin   in_s inp 1

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

let worst_en   = 0
let worst_inp  = 0
let worst_gain = 1

* INP from 0.15 V/gain to (VDD - 0.15 V)/gain at each gain, so OUT covers
* 0.15 V to VDD - 0.15 V, in INP steps of 0.1 V at gains 1 and 2 and
* 0.2 V/gain above (OUT every 0.1 or 0.2 V). The last step ends on the top
* and can be shorter.
foreach gain 1 2 4 8
  let selected = $gain
  alter vtap0 dc = logic*(selected eq 1)
  alter vtap1 dc = logic*(selected eq 2)
  alter vtap2 dc = logic*(selected eq 4)
  alter vtap3 dc = logic*(selected eq 8)

  let bottom = 0.15/$gain
  let top = (supply - 0.15)/$gain
  let step = 0.1
  if $gain > 2
    let step = 0.2/$gain
  end
  let points = ceil((top - bottom)/step - 1e-6) + 1
  let inp = bottom + vector(points)*step
  let inp[points - 1] = top
  let en = vector(points)*0
  let k = 0
  while const.k < const.points
    alter vin dc = const.inp[const.k]
    noise v(out) vin lin 1 1k 1k
    let const.en[const.k] = inoise_spectrum
    if const.en[const.k] > const.worst_en
      let const.worst_en   = const.en[const.k]
      let const.worst_inp  = const.inp[const.k]
      let const.worst_gain = $gain
    end
    let const.k = const.k + 1
  end

  setplot const
  setscale inp
  wrdata noise_g{$gain}.dat en
end

* density at the worst point, for the datasheet
alter vtap0 dc = logic*(worst_gain eq 1)
alter vtap1 dc = logic*(worst_gain eq 2)
alter vtap2 dc = logic*(worst_gain eq 4)
alter vtap3 dc = logic*(worst_gain eq 8)
alter vin dc = const.worst_inp
noise v(out) vin dec 10 10 10meg
setplot previous
wrdata noise_density.dat inoise_spectrum
echo "noise_density_point gain $&const.worst_gain inp $&const.worst_inp"
.endc
.end
