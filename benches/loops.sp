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
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

* INP level and gain of the point under test, and the circuit in place (1
* the gm copy, 0 the macro), changed by alterparam
.param vcm  = {vdd/2}
.param gain = 1
.param scan = 1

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
* Macro into its load
* ----------------------------------------------------------------------------
* The macro and the gm copy below are never in the circuit together, because
* each would double the time of the other's operating points.

.if (scan == 0)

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

vin   in_s 0 {vcm}
rin   in_s inp 50

xdut  inp inn out out 0 iref ben oen tap3 tap2 tap1 tap0 vt vtg l2 l2g vddd vdd 0
+     sikrail_core

rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

.nodeset v(inn)={vcm} v(out)={vcm*gain}

.endif

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Each pair is a zero-volt source in series and a current source into the
* driven side. All stay in place, and each AC run turns one of them on.

.if (scan == 0)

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

.endif

* ----------------------------------------------------------------------------
* Copy of the gm bench
* ----------------------------------------------------------------------------
* A second op-amp, built from its blocks as in benches/gm.sp, gives gm at
* each common mode for the peak, the dip and the hand-over.

.if (scan == 1)

vdd_t   vdd_t    0 {vdd}
iref_t  vdd_t    iref_t 2u
ren_t   en_t_s   en_t   1k
ven_t   en_t_s   0      {vdd}
renb_t  enb_t_s  enb_t  1k
venb_t  enb_t_s  0      0
roen_t  oen_t_s  oen_t  1k
voen_t  oen_t_s  0      {vdd}
roenb_t oenb_t_s oenb_t 1k
voenb_t oenb_t_s 0      0

vin_t   cm_t   0 dc {vdd/2} ac 1
rin_t   cm_t   inp_t 50
vloop_t loop_t 0 dc {vdd/2}
rfb1_t  out_t  inn_t  100k
rfb2_t  inn_t  loop_t 100k
cinn_t  inn_t  0      1

xbias_t  iref_t en_t enb_t vbn_t vbnc_t vbp_t vbpc_t vdd_t 0 sikrail_bias
xinput_t inp_t inn_t ndp_t ndn_t pdp_t pdn_t vbn_t vbp_t en_t enb_t vdd_t 0 sikrail_input
vndp_t   ndp_t ndp_t_s 0
vndn_t   ndn_t ndn_t_s 0
vpdp_t   pdp_t pdp_t_s 0
vpdn_t   pdn_t pdn_t_s 0
xsum_t   ndp_t_s ndn_t_s pdp_t_s pdn_t_s op_t on_t vbnc_t vbp_t vbpc_t
+        vt_t vt_t l2_t l2_t vdd_t 0 sikrail_summing
xout_t   op_t on_t out_t vbn_t vbp_t vabp_t vabn_t en_t enb_t oen_t oenb_t vdd_t 0
+        sikrail_output
xwells_t xinput_t.sp xinput_t.g1 xinput_t.xp xinput_t.sn op_t xout_t.rp1 0
+        sikrail_wells

vgop_t op_t opg_t 0
cop_t  opg_t 0    1
vgon_t on_t ong_t 0
con_t  ong_t 0    1
rl_t   out_t 0    1meg

.nodeset v(op_t)={vdd - 0.9} v(on_t)=0.8
.nodeset v(xout_t.zp)={vdd - 0.9} v(xout_t.zn)=0.8

.endif

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

let middle = supply/2
let top    = supply - 0.15

* A tail gain that is never measured stays at 10, which the post script
* refuses as a latch.
let tail   = vector(9)*0 + 10

* ----------------------------------------------------------------------------
* gm scan on the copy, 50 mV grid from 0.15 V to VDD - 0.15 V
* ----------------------------------------------------------------------------
* As in the loop bench, the first pass runs every other grid point and the
* second the neighbours of its peak and dip, and the point below its
* hand-over (the first common mode at which the N pair's share of gm
* reaches the P pair's).

let scan_step = 0.05
let scan_grid = floor(supply/scan_step + 0.5) + 1
let vcm_grid = vector(scan_grid)*scan_step
let gm_grid = vector(scan_grid)*0 - 1
let gn_grid = vector(scan_grid)*0
let gp_grid = vector(scan_grid)*0
let first = ceil(0.15/scan_step - 1e-6)
let last = floor(top/scan_step + 1e-6)

let todo = vector(scan_grid)*0
let count = 0
let k = first
while k <= last
  let todo[count] = k
  let count = count + 1
  let k = k + 2
end
if todo[count - 1] < last
  let todo[count] = last
  let count = count + 1
end

let pass = 0
while const.pass < 2
  let j = 0
  while const.j < const.count
    let k = const.todo[const.j]
    if const.gm_grid[const.k] < 0
      let held = 2*const.vcm_grid[const.k] - const.middle
      alter vin_t dc = const.vcm_grid[const.k]
      alter vloop_t dc = $&held
      ac lin 1 1k 1k
      let const.gm_grid[const.k] = -real(i(vgop_t) + i(vgon_t))
      let const.gn_grid[const.k] = abs(real(i(vndp_t) - i(vndn_t)))
      let const.gp_grid[const.k] = abs(real(i(vpdp_t) - i(vpdn_t)))
      destroy all
    end
    let const.j = const.j + 1
  end
  setplot const

  let high = -1
  let low = -1
  let over = -1
  let k = first
  while k <= last
    if gm_grid[k] >= 0
      if high < 0
        let high = k
        let low = k
      end
      if gm_grid[k] > gm_grid[high]
        let high = k
      end
      if gm_grid[k] < gm_grid[low]
        let low = k
      end
      if (over < 0) & (gn_grid[k] >= gp_grid[k])
        let over = k
      end
    end
    let k = k + 1
  end
  if over < 0
    echo "ERROR: the N pair's gm never reaches the P pair's"
    quit 1
  end

  let count = 0
  foreach side -1 1
    let neighbour = high + $side
    if (neighbour >= first) & (neighbour <= last)
      let todo[count] = neighbour
      let count = count + 1
    end
    let neighbour = low + $side
    if (neighbour >= first) & (neighbour <= last)
      let todo[count] = neighbour
      let count = count + 1
    end
  end
  if over > first
    let todo[count] = over - 1
    let count = count + 1
  end
  let pass = pass + 1
end

let vcm_peak = vcm_grid[high]
let vcm_dip = vcm_grid[low]
let vcm_handover = vcm_grid[over]
echo "vcm_peak_v = $&vcm_peak"
echo "vcm_dip_v = $&vcm_dip"
echo "vcm_handover_v = $&vcm_handover"

* ----------------------------------------------------------------------------
* Loops at each point
* ----------------------------------------------------------------------------
* INP at 0.15 V/8 runs at gain 8, with OUT at 0.15 V as in use. A follower
* there would hold OUT at 19 mV, a state the macro never meets.

set points = ( gain8 bottom low middle high top handover peak dip )
let level = vector(9)
let level[0] = 0.15/8
let level[1] = 0.15
let level[2] = 0.3
let level[3] = middle
let level[4] = supply - 0.3
let level[5] = top
let level[6] = vcm_handover
let level[7] = vcm_peak
let level[8] = vcm_dip
let gains = vector(9)*0 + 1
let gains[0] = 8
let case = 0

alterparam scan = 0
foreach point $points
  setplot const
  let here = level[case]
  let setting = gains[case]
  alterparam vcm = $&here
  alterparam gain = $&setting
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
