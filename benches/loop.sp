* Loop gain by Tian's method
* ============================================================================
* loop.sp  -  follower and gain margins over common mode
* ============================================================================

* leaf cells, so the deck also serves a configuration that lists one of them
.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/build/cells/sikrail_fbstring.spice
.include $ROOT/build/cells/sikrail_lshift.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail.spice

* INP level and gain of the case under test, and the tail-current copy's
* supply (1 on, 0 off), changed by alterparam
.param vcm   = {vdd/2}
.param gain  = 1
.param spare = 1

* weak-inversion slope factors of the N and P pairs
.param slope_n = 1.16
.param slope_p = 1.43

.csparam supply  = {vdd}
.csparam slope_n = {slope_n}
.csparam slope_p = {slope_p}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd   vdd     0 {vdd}
vddd  vddd    0 {vddd}
vref  vdd_ref 0 {vdd}

* ----------------------------------------------------------------------------
* Macro under test
* ----------------------------------------------------------------------------
* The zero-volt probe sits between the op-amp output (aout) and OUT, so the
* gain-1 TG, the string and fbn are inside the loop.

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

xdut  inp inn aout out 0 iref ben oen tap3 tap2 tap1 tap0 vt vt l2 l2 vddd vdd 0
+      sikrail_core
cinn  inn 0 0.2p

* probe
vprobe out aout dc 0 ac 1
iprobe 0 aout dc 0 ac 0

* load
rl    out mid 10k
vmid  mid 0 {vdd/2}
cl    out 0 10p

* Newton starts near the expected answer. Without this, gmin and source
* stepping both fail at 0.3 V at ss_cold and ngspice falls back to a
* transient.
.nodeset v(inn)={vcm} v(out)={vcm*gain} v(aout)={vcm*gain}

* ----------------------------------------------------------------------------
* Tail-current copy for the gm peak
* ----------------------------------------------------------------------------
* A second op-amp, built from its blocks with ammeters on the pair drains,
* runs as a follower. Its gm is read as I_N/n_N + I_P/n_P from a DC sweep.
* The copy has supplies of its own and is switched off for the loop cases,
* where it would double the time of every operating point.

vdd_t   vdd_t    0 {spare*vdd}
vmid_t  mid_t    0 {spare*vdd/2}
iref_t  vdd_t    iref_t 2u
ren_t   en_t_s   en_t   1k
ven_t   en_t_s   0      {spare*vdd}
renb_t  enb_t_s  enb_t  1k
venb_t  enb_t_s  0      0
roen_t  oen_t_s  oen_t  1k
voen_t  oen_t_s  0      {spare*vdd}
roenb_t oenb_t_s oenb_t 1k
voenb_t oenb_t_s 0      0

vin_t   in_t_s 0 {spare*vdd/2}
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

.nodeset v(out_t)={spare*vdd/2}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

let case     = 0
let level    = 0
let setting  = 1
let vcm_peak = 0
let vcm_dip  = 0
let gm_peak  = 0
let gm_dip   = 1
let middle   = supply/2
let top      = supply - 0.3
let step     = 0

* The model's comparison (ngspice -D model_points=1) needs only the follower
* at 0.3 V, VDD/2 and VDD - 0.3 V.
let model_mode = 0
set tags = ( f0p3 f0p6 f0p9 f1p2 f1p5 f1p8 f2p1 f2p4 f2p7 f3p0 f3p3 fpeak fdip g2 g4 g8 )
set limits = ( 0.3 $&top )
if $?model_points
  let model_mode = 1
  set tags = ( mlow mmid mhigh )
  set limits = ( )
end

* ----------------------------------------------------------------------------
* gm peak and dip, 0.3 V to VDD - 0.3 V
* ----------------------------------------------------------------------------
* Both halves start at VDD/2, where the operating point is easy to find.

foreach limit $limits
  setplot const
  let step = 0.02
  if $limit < middle
    let step = -0.02
  end
  dc vin_t $&middle $limit $&step

  let gm_sum = -(i(vndp_t) + i(vndn_t))/const.slope_n + (i(vpdp_t) + i(vpdn_t))/const.slope_p
  let sweep = v(in_t_s)
  let k = 0
  while k < length(gm_sum)
    if gm_sum[k] > const.gm_peak
      let const.gm_peak = gm_sum[k]
      let const.vcm_peak = sweep[k]
    end
    if gm_sum[k] < const.gm_dip
      let const.gm_dip = gm_sum[k]
      let const.vcm_dip = sweep[k]
    end
    let k = k + 1
  end
end

setplot const
echo "vcm_peak_v = $&vcm_peak"
echo "vcm_dip_v = $&vcm_dip"

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* Follower every 0.3 V up to VDD - 0.3 V, at the gm peak and dip, then gains
* 2, 4 and 8 with OUT at VDD/2. Points above VDD - 0.3 V are skipped.

alterparam spare = 0
foreach tag $tags
  setplot const
  let case = case + 1
  let level = 0.3*case
  let setting = 1
  if case = 12
    let level = vcm_peak
  end
  if case = 13
    let level = vcm_dip
  end
  if case > 13
    let setting = 2^(case - 13)
    let level = supply/(2*setting)
  end
  if model_mode
    let level = 0.3 + (case - 1)*(supply/2 - 0.3)
  end

  if level < supply - 0.29
    alterparam vcm = $&level
    alterparam gain = $&setting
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
    let i_amp = i_load - 1
    let ti = -i_amp/i_load
    let tvv = {$vplot}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    wrdata loop_{$tag}.dat t
  end
end
.endc
.end
