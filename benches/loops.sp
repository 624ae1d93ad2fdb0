* Local loops by Tian's method
* ============================================================================
* loops.sp  -  local loops' margins and the tail control's loop gain
* ============================================================================
* The summing stage's two local loops are broken at pins of their own: VT
* (regulator output) from VTG (top sources' gates), and L2 (left branch) from
* L2G (bottom sinks' gates). The drawn cell is simulated from its extraction,
* so the break must be a port, and sikrail_core brings both pairs out.
*
* No other block has a local loop with gain. The bias cell holds diodes and
* mirrors, the input stage's followers and replica close no loop beyond a
* single device, and the output stage's floating class-AB pair (MABP, MABN)
* is one floating current source between OP and ON set by a translinear loop
* of gate-source voltages, which has no loop gain of its own. The input
* stage's cross-coupled tail control is a positive-feedback loop, and its DC
* loop gain is printed for each level.

* leaf cells, so the deck also serves a configuration that lists one of them
.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/build/cells/sikrail_fbstring.spice
.include $ROOT/build/cells/sikrail_lshift.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail.spice

* INP level, and the tail-current copy (1 in the circuit, 0 left out)
.param vcm  = {vdd/2}
.param copy = 1

.csparam supply = {vdd}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

* Every AC run solves the operating point afresh, and plain Newton from zero
* always ends in gmin stepping here, so it is skipped.
.option noopiter

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd   vdd     0 {vdd}
vddd  vddd    0 {vddd}
vref  vdd_ref 0 {vdd}

* ----------------------------------------------------------------------------
* Macro as a follower into its load
* ----------------------------------------------------------------------------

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

vin   in_s 0 {vcm}
rin   in_s inp 50

xdut  inp inn out out 0 iref ben oen tap3 tap2 tap1 tap0 vt vtg l2 l2g vddd vdd 0
+     sikrail_core

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.nodeset v(inn)={vcm} v(out)={vcm}

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Each pair is a zero-volt source in series and a current source into the
* driven side. All stay in place, and each AC run turns one of them on.

vreg  vtg vt dc 0 ac 0
ireg  0   vt dc 0 ac 0
vmir  l2g l2 dc 0 ac 0
imir  0   l2 dc 0 ac 0

* The tail control's loop passes through the gate of the follower MF1 (SP to
* F1), which draws no current at DC, so two injections give its return
* ratio: F1/SP with the current into SP, times SP/F1 with the current into F1.
* Both nets are reached by name, which the extracted stage keeps.
isp   0 xdut.xamp.xinput.sp dc 0 ac 0
if1   0 xdut.xamp.xinput.f1 dc 0 ac 0

* ----------------------------------------------------------------------------
* Tail-current copy for the hand-over point
* ----------------------------------------------------------------------------
* A second op-amp, built from its blocks with ammeters on the pair drains,
* runs as a follower for one DC sweep. It is then left out of the circuit,
* because it would double the time of every operating point.

.if (copy == 1)

vdd_t   vdd_t    0 {vdd}
vmid_t  mid_t    0 {vdd/2}
iref_t  vdd_t    iref_t 2u
ren_t   en_t_s   en_t   1k
ven_t   en_t_s   0      {vdd}
renb_t  enb_t_s  enb_t  1k
venb_t  enb_t_s  0      0
roen_t  oen_t_s  oen_t  1k
voen_t  oen_t_s  0      {vdd}
roenb_t oenb_t_s oenb_t 1k
voenb_t oenb_t_s 0      0

vin_t   in_t_s 0 {vdd/2}
rin_t   in_t_s inp_t 50

xbias_t  iref_t en_t enb_t vbn_t vbnc_t vbp_t vbpc_t vdd_t 0 sikrail_bias
xinput_t inp_t out_t ndp_t ndn_t pdp_t pdn_t vbn_t vbp_t en_t enb_t vdd_t 0 sikrail_input
vndp_t   ndp_t ndp_t_s 0
vndn_t   ndn_t ndn_t_s 0
vpdp_t   pdp_t pdp_t_s 0
vpdn_t   pdn_t pdn_t_s 0
xsum_t   ndp_t_s ndn_t_s pdp_t_s pdn_t_s op_t on_t vbnc_t vbp_t vbpc_t
+        vt_t vt_t l2_t l2_t vdd_t 0 sikrail_summing
xout_t   op_t on_t out_t vbn_t vbp_t vabp_t vabn_t en_t enb_t oen_t oenb_t vdd_t 0
+        sikrail_output

rl_t  out_t mid_t 10k
cl_t  out_t 0     10p

.nodeset v(out_t)={vdd/2}

.endif

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

let middle   = supply/2
let top      = supply - 0.3
let handover = -1
let level    = vector(4)*0
let case     = 0

* A tail gain that is never measured stays at 10, which the post script
* refuses as a latch.
let tail     = vector(4)*0 + 10

* ----------------------------------------------------------------------------
* Hand-over point, where the N and P tail currents cross
* ----------------------------------------------------------------------------
* Both halves start at VDD/2, where the operating point is easy to find.

set limits = ( 0.3 $&top )
foreach limit $limits
  setplot const
  let step = 0.02
  if $limit < middle
    let step = -0.02
  end
  dc vin_t $&middle $limit $&step

  let difference = -(i(vndp_t) + i(vndn_t)) - (i(vpdp_t) + i(vpdn_t))
  let sweep = v(in_t_s)
  let k = 1
  while k < length(difference)
    if difference[k - 1]*difference[k] <= 0
      if const.handover < 0
        let const.handover = sweep[k - 1] + (sweep[k] - sweep[k - 1])*difference[k - 1]/(difference[k - 1] - difference[k])
      end
    end
    let k = k + 1
  end
end

setplot const
if handover < 0
  echo "loops: no crossing of the N and P tail currents from 0.3 V to VDD - 0.3 V"
  quit 1
end
echo "vcm_handover_v = $&handover"

* ----------------------------------------------------------------------------
* Loops at each input level
* ----------------------------------------------------------------------------

alterparam copy = 0
set points = ( low middle high handover )
foreach point $points
  setplot const
  let level[case] = 0.3
  if case = 1
    let level[case] = middle
  end
  if case = 2
    let level[case] = top
  end
  if case = 3
    let level[case] = handover
  end
  let here = level[case]
  alterparam vcm = $&here
  reset

  * source regulation, then the bottom mirror
  set source = vreg
  set shunt  = ireg
  set driven = vt
  set load   = vtg
  foreach loop regulation mirror
    alter $source acmag = 1
    ac dec 10 10 300meg
    let tv = -v($driven)/v($load)
    set vplot = $curplot
    alter $source acmag = 0

    alter $shunt acmag = 1
    ac dec 10 10 300meg
    let i_load = -i($source)
    let ti = -(i_load - 1)/i_load
    let tvv = {$vplot}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    wrdata loops_{$loop}_{$point}.dat t
    alter $shunt acmag = 0

    set source = vmir
    set shunt  = imir
    set driven = l2
    set load   = l2g
  end

  * tail control near DC
  alter isp acmag = 1
  ac lin 1 10m 10m
  let forward = real(v(xdut.xamp.xinput.f1)/v(xdut.xamp.xinput.sp))
  alter isp acmag = 0
  set fplot = $curplot
  alter if1 acmag = 1
  ac lin 1 10m 10m
  let back = real(v(xdut.xamp.xinput.sp)/v(xdut.xamp.xinput.f1))
  alter if1 acmag = 0
  let ring = {$fplot}.forward*back
  set tplot = $curplot

  setplot const
  let tail[case] = {$tplot}.ring
  let case = case + 1
end

setplot const
setscale level
wrdata loops_tail.dat tail
.endc
.end
