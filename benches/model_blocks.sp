* model_blocks  -  block runs for the op-amp model's parameters
* The op-amp is built from its blocks as in the gm bench. A resistive loop
* holds OUT at the level under test at DC, and INN is AC-grounded, so no AC
* signal closes the loop. The model's script adds the corner's header and
* cells ahead of this deck and reads the files that it writes.

.include $ROOT/spice/sikrail_opamp.spice

* level under test, the gm sweep's step, and the grid of the AC runs
.param level = {vdd/2}
.param gm_step = 0.1
.csparam supply = {vdd}
.csparam gm_step = {gm_step}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------

vdd   vdd      0 {vdd}
vref  vdd_ref  0 {vdd}
iref  vdd_ref  iref 2u
ren   en_src   en   1k
ven   en_src   0    {vdd}
renb  enb_src  enb  1k
venb  enb_src  0    0
roen  oen_src  oen  1k
voen  oen_src  0    {vdd}
roenb oenb_src oenb 1k
voenb oenb_src 0    0

* ----------------------------------------------------------------------------
* Op-amp under test
* ----------------------------------------------------------------------------
* INP at the level through 50 Ohm, with the AC test signal and the slew
* step in series. The step source is at 0 V in every DC and AC run.

vcmsrc cm   0    dc {level} ac 1
vstep  cm_s cm   pulse(0 1 200n 5n 5n 2u 4u)
rinp   cm_s inp  50

* DC loop: OUT - R - INN - R - vloop, with vloop = the level. For the
* follower sweep and the slew step, rfb1 is made small, rfb2 large and cinn
* negligible.
vloop  loopref 0   dc {level}
rfb1   out     inn 1meg
rfb2   inn     loopref 1meg
cinn   inn     0   1

xbias  iref en enb vbn vbnc vbp vbpc vdd 0 sikrail_bias
xinput inp inn ndp ndn pdp pdn vbn vbp en enb vdd 0 sikrail_input
xsum   ndp ndn pdp pdn op on vbnc vbp vbpc vt vt l2 l2 vdd 0 sikrail_summing
xout   op on out vbn vbp vabp vabn en enb oen oenb vdd 0 sikrail_output

* summing nodes: AC ground for the transconductance runs, test currents for
* the output-side runs
vgop   op  opg 0
cop    opg 0   1
vgon   on  ong 0
con    ong 0   1
iop    0   op  dc 0 ac 0
ion    0   on  dc 0 ac 0

* load, with the string's own path to REF (taps open)
rl     out mid 10k
vmid   mid 0   {vdd/2}
cl     out 0   10p
xload  out fbn_l 0 oen 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 sikrail_fbstring
cfbn_l fbn_l 0 0.2p

* ----------------------------------------------------------------------------
* Feedback string ratios
* ----------------------------------------------------------------------------
* One copy for each tap, its top held at VDD - 0.3 V, its FBN loaded only by
* a capacitor.

vtop   top 0 {vdd - 0.3}
xtap0  top fbn0 0 oen vdd 0 0 vdd 0 vdd 0 vdd vdd 0 sikrail_fbstring
xtap1  top fbn1 0 oen 0 vdd vdd 0 0 vdd 0 vdd vdd 0 sikrail_fbstring
xtap2  top fbn2 0 oen 0 vdd 0 vdd vdd 0 0 vdd vdd 0 sikrail_fbstring
xtap3  top fbn3 0 oen 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 sikrail_fbstring
cfbn0  fbn0 0 0.2p
cfbn1  fbn1 0 0.2p
cfbn2  fbn2 0 0.2p
cfbn3  fbn3 0 0.2p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Transconductance, 0 V to VDD
* ----------------------------------------------------------------------------
* OUT is held inside 0.3 V to VDD - 0.3 V, where the output stage keeps its
* gain.

let points = floor(supply/gm_step + 0.5) + 1
let vcm = vector(points)*gm_step
let vcm[points - 1] = supply
let gm = vector(points)*0
let k = 0
while const.k < const.points
  let held = const.vcm[const.k]
  if held < 0.3
    let held = 0.3
  end
  if held > const.supply - 0.3
    let held = const.supply - 0.3
  end
  alter vcmsrc dc = const.vcm[const.k]
  alter vloop dc = 2*const.vcm[const.k] - $&held
  ac lin 1 1k 1k
  let const.gm[const.k] = -real(i(vgop) + i(vgon))
  destroy all
  let const.k = const.k + 1
end
setplot const
setscale vcm
wrdata model_gm.dat gm

* ----------------------------------------------------------------------------
* String ratios
* ----------------------------------------------------------------------------

alter vcmsrc dc = supply/2
alter vloop dc = supply/2
op
let ratio = vector(4)
let ratio[0] = v(fbn0)/v(top)
let ratio[1] = v(fbn1)/v(top)
let ratio[2] = v(fbn2)/v(top)
let ratio[3] = v(fbn3)/v(top)
let tap = vector(4)
setscale tap
wrdata model_taps.dat ratio
destroy all

* ----------------------------------------------------------------------------
* Transfers at each level, follower condition (OUT = INN = INP)
* ----------------------------------------------------------------------------
* gop and gon are the currents into the AC-grounded summing nodes for 1 V at
* INP. zop and zon are OUT for 1 A into each summing node, with INP quiet.

let levels = vector(16)
let levels[0] = 0.15
let k = 1
while k < 12
  let levels[k] = 0.3*k
  let k = k + 1
end
let levels[12] = supply/2
let levels[13] = supply - 0.3
let levels[14] = supply - 0.2
let levels[15] = supply - 0.15
let const.levels = levels

* The 0.3 V grid stops short of VDD - 0.3 V and leaves out VDD/2, which
* have their own runs.
let k = 0
while const.k < 16
  let level = const.levels[const.k]
  let run = 1
  if const.k > 0 & const.k < 12
    if level > const.supply - 0.31 | abs(level - const.supply/2) < 0.01
      let run = 0
    end
  end
  if run
    alter vcmsrc dc = $&level
    alter vloop dc = $&level
    alter cop c = 1
    alter con c = 1
    alter vcmsrc acmag = 1
    alter iop acmag = 0
    alter ion acmag = 0
    ac dec 20 1k 100meg
    let gop = i(vgop)/v(inp)
    let gon = i(vgon)/v(inp)
    set gplot = $curplot

    alter cop c = 1e-18
    alter con c = 1e-18
    alter vcmsrc acmag = 0
    alter iop acmag = 1
    ac dec 20 1k 100meg
    let zop = v(out)
    set oplot = $curplot

    alter iop acmag = 0
    alter ion acmag = 1
    ac dec 20 1k 100meg
    let zon = v(out)
    let gop = {$gplot}.gop
    let gon = {$gplot}.gon
    let zop = {$oplot}.zop
    set index = "$&const.k"
    wrdata model_level_{$index}.dat gop gon zop zon
    echo "model_level $&const.k $&level"
    destroy all
  end
  let const.k = const.k + 1
end

* ----------------------------------------------------------------------------
* Follower, static transfer and slew
* ----------------------------------------------------------------------------
* The loop is closed by rfb1 alone. The step moves INP from VDD/2 - 0.5 V to
* VDD/2 + 0.5 V and back.

alter cop c = 1e-18
alter con c = 1e-18
alter vcmsrc acmag = 0
alter ion acmag = 0
alter rfb1 = 1
alter rfb2 = 1e12
setplot const
let sweep_step = 0.01
dc vcmsrc 0 $&supply $&sweep_step
let out = v(out)
let inp = v(inp)
setscale inp
wrdata model_static.dat out
destroy all

setplot const
let low = supply/2 - 0.5
alter vcmsrc dc = $&low
alter cinn c = 1e-18
tran 2n 4.2u
let out = v(out)
wrdata model_slew.dat out
.endc
.end
