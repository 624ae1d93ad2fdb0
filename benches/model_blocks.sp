* model_blocks  -  block runs for the op-amp model's parameters
* The op-amp is built from its blocks as in the gm bench. A resistive loop
* holds OUT at DC, and INN is AC-grounded, so no AC signal closes the loop.
* The model's script adds the corner's header and cells ahead of this deck
* and reads the files that it writes.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice

* scan step over common mode, and the level grid of the output-side runs
.param scan_step  = 0.1
.param level_from = 0.1
.param level_step = 0.3
.csparam supply     = {vdd}
.csparam scan_step  = {scan_step}
.csparam level_from = {level_from}
.csparam level_step = {level_step}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined. KLU takes a third off every operating point.
.option rshunt=1e12 klu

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
* INP through 50 Ohm, with the slew steps in series. The step source is at
* 0 V in every DC and AC run.

vcmsrc cm   0    dc {vdd/2}
vstep  cm_s cm   pwl(0 0 100n 0 105n 0.5 600n 0.5 605n -0.5 1.2u -0.5)
rinp   cm_s inp  50

* DC loop: OUT - R - INN - R - vloop. With vloop = 2 VCM - VDD/2, OUT stands
* at VDD/2 as in the gm bench; with vloop = VCM, OUT stands at VCM. For the
* static sweep rfb1 is made small and rfb2 large.
vloop  loopref 0   dc {vdd/2}
rfb1   out     inn 1meg
rfb2   inn     loopref 1meg
cinn   inn     innac 1

* The AC test signal enters at INN, where the follower's loop closes. Driven
* from INP, the pairs' common-source nodes move the high-frequency current
* between the direct and the mirrored half, and the blocks composed 12.9 MHz
* at VDD/2 (ss_cold) against 11.9 MHz from INN and 11.5 MHz in the loop.
vinn   innac   0   dc 0 ac 1

xbias  iref en enb vbn vbnc vbp vbpc vdd 0 sikrail_bias
xinput inp inn ndp ndn pdp pdn vbn vbp en enb vdd 0 sikrail_input
xsum   ndp ndn pdp pdn op on vbnc vbp vbpc vt vt l2 l2 vdd 0 sikrail_summing
xout   op on out vbn vbp vabp vabn en enb oen oenb vdd 0 sikrail_output
xwells xinput.sp xinput.g1 xinput.xp xinput.sn op xout.rp1 0 sikrail_wells

* summing nodes: AC-grounded (1 F) for the transconductance and slew runs,
* driven by test currents (1 aF left) for the output-side runs
vgop   op  opg 0
cop    opg 0   1
vgon   on  ong 0
con    ong 0   1
iop    0   op  dc 0 ac 0
ion    0   on  dc 0 ac 0

* The output gates and the Miller zeros' nodes start near their working
* levels, which keeps Newton's first steps from driving the resistors past
* their model's range.
.nodeset v(op)={vdd - 0.9} v(on)=0.8 v(xout.zp)={vdd - 0.9} v(xout.zn)=0.8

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
* Transconductance scan, 0 V to VDD, OUT at VDD/2
* ----------------------------------------------------------------------------
* gop and gon are the currents out of the AC-grounded summing nodes for 1 V
* at INN, the same as into them for 1 V at INP at low frequency. Each
* point's file holds them from 1 kHz to 100 MHz, and gm is their sum at
* 1 kHz, read as the gm bench reads it.

let points = floor(supply/scan_step + 0.5) + 1
let vcm = vector(points)*scan_step
let vcm[points - 1] = supply
let gm = vector(points)*0
let share = vector(points)*0
let k = 0
while const.k < const.points
  let held = 2*const.vcm[const.k] - const.supply/2
  alter vcmsrc dc = const.vcm[const.k]
  alter vloop dc = $&held
  ac dec 10 1k 100meg
  let gop = -i(vgop)/v(innac)
  let gon = -i(vgon)/v(innac)
  let const.gm[const.k] = -real(gop[0] + gon[0])
  let const.share[const.k] = real(gop[0]/(gop[0] + gon[0]))
  let point = const.vcm[const.k]
  set index = "$&const.k"
  wrdata model_scan_{$index}.dat gop gon
  echo "model_scan $&const.k $&point"
  destroy all
  let const.k = const.k + 1
end
setplot const
setscale vcm
wrdata model_gm.dat gm

* The peak is sought where a follower can stand, 0.15 V to VDD - 0.15 V.
* The gm bench's grid is 50 mV, so the points halfway to each neighbour of
* the scan's highest point there are run as well.
let reach_low = 0.15
let reach_high = supply - 0.15
let top = -1
let k = 0
while k < points
  if (vcm[k] >= reach_low - 1e-6) & (vcm[k] <= reach_high + 1e-6)
    if top < 0
      let top = k
    end
    if gm[k] > gm[top]
      let top = k
    end
  end
  let k = k + 1
end
let fine = vector(2)
let fine[0] = vcm[top] - scan_step/2
let fine[1] = vcm[top] + scan_step/2
let gm_fine = vector(2)*0
let k = 0
while const.k < 2
  let point = const.fine[const.k]
  if point < const.reach_low
    let point = const.reach_low
  end
  if point > const.reach_high
    let point = const.reach_high
  end
  let const.fine[const.k] = point
  let held = 2*point - const.supply/2
  alter vcmsrc dc = $&point
  alter vloop dc = $&held
  ac lin 1 1k 1k
  let const.gm_fine[const.k] = real(i(vgop) + i(vgon))
  destroy all
  let const.k = const.k + 1
end
setplot const
setscale fine
wrdata model_gm_fine.dat gm_fine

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
* Slew currents
* ----------------------------------------------------------------------------
* With the summing nodes and INN held by their 1 F capacitors, INP steps
* 0.5 V above and then below INN, and the current into the summing nodes is
* the whole current that can charge the Miller capacitors.

setplot const
tran 2n 1.2u
let drive = -(i(vgop) + i(vgon))
wrdata model_slew.dat drive
destroy all

* ----------------------------------------------------------------------------
* Output-side transfers, OUT = INN = INP
* ----------------------------------------------------------------------------
* Both summing nodes are driven at once, in the share that the input and
* summing stages give them at that common mode, with INP quiet. The levels
* lie on the scan grid, off the points where the model is compared.

setplot const
alter cop c = 1e-18
alter con c = 1e-18
alter vinn acmag = 0
* The grid is joined by levels at 0.2 V, VDD - 0.2 V and VDD - 0.1 V, near
* the rails where the output stage's gain falls fastest, unless the grid
* already has a level within 50 mV of them.
let grid = floor((supply - 0.1 - level_from)/level_step + 1e-6) + 1
let extra = vector(3)
let extra[0] = 0.2
let extra[1] = supply - 0.2
let extra[2] = supply - 0.1
let levels = vector(grid + 3)
let count = 0
while count < grid
  let levels[count] = level_from + count*level_step
  let count = count + 1
end
let j = 0
while j < 3
  let near = 0
  let k = 0
  while k < grid
    if abs(levels[k] - extra[j]) < 0.05
      let near = 1
    end
    let k = k + 1
  end
  if near = 0
    let levels[count] = extra[j]
    let count = count + 1
  end
  let j = j + 1
end

let k = 0
while const.k < const.count
  let level = const.levels[const.k]
  let row = floor(level/const.scan_step + 0.5)
  let op_share = const.share[row]
  let on_share = 1 - op_share
  alter vcmsrc dc = $&level
  alter vloop dc = $&level
  alter iop acmag = $&op_share
  alter ion acmag = $&on_share
  ac dec 20 1k 100meg
  let zl = v(out)
  set index = "$&const.k"
  wrdata model_level_{$index}.dat zl
  echo "model_level $&const.k $&level $&op_share"
  destroy all
  let const.k = const.k + 1
end

* ----------------------------------------------------------------------------
* Follower, static transfer
* ----------------------------------------------------------------------------
* The output gates' DC levels give the output stage's own gain against OUT.

setplot const
alter iop acmag = 0
alter ion acmag = 0
alter rfb1 = 1
alter rfb2 = 1e12
let sweep_step = 0.01
dc vcmsrc 0 $&supply $&sweep_step
let out = v(out)
let gate_p = v(op)
let gate_n = v(on)
let inp = v(inp)
setscale inp
wrdata model_static.dat out gate_p gate_n
.endc
.end
