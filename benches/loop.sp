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
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

* INP level and gain of the case under test, and the gm copy's supply
* (1 on, 0 off), changed by alterparam
.param vcm   = {vdd/2}
.param gain  = 1
.param spare = 1

.csparam supply  = {vdd}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined. KLU takes a third off every operating point.
.option rshunt=1e12 klu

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
* transient. The output gates and the Miller zeros' nodes near their
* working levels keep Newton's first steps from driving the resistors past
* their model's range, which filled the log with vmax warnings.
.nodeset v(inn)={vcm} v(out)={vcm*gain} v(aout)={vcm*gain}
.nodeset v(xdut.xamp.op)={vdd - 0.9} v(xdut.xamp.on)=0.8
.nodeset v(xdut.xamp.xout.zp)={vdd - 0.9} v(xdut.xamp.xout.zn)=0.8

* ----------------------------------------------------------------------------
* Copy of the gm bench
* ----------------------------------------------------------------------------
* A second op-amp, built from its blocks, has its summing nodes AC-grounded
* by 1 F and OUT held near VDD/2 by a resistive loop, as in benches/gm.sp.
* Its gm is the current into the summing nodes for 1 V at INP, and the
* ammeters on the pair drains split it between the N and P pairs. The copy
* has supplies of its own and is switched off for the loop cases, where it
* would double the time of every operating point.

vdd_t   vdd_t    0 {spare*vdd}
iref_t  vdd_t    iref_t 2u
ren_t   en_t_s   en_t   1k
ven_t   en_t_s   0      {spare*vdd}
renb_t  enb_t_s  enb_t  1k
venb_t  enb_t_s  0      0
roen_t  oen_t_s  oen_t  1k
voen_t  oen_t_s  0      {spare*vdd}
roenb_t oenb_t_s oenb_t 1k
voenb_t oenb_t_s 0      0

vin_t   cm_t   0 dc {spare*vdd/2} ac 1
rin_t   cm_t   inp_t 50
vloop_t loop_t 0 dc {spare*vdd/2}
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

.nodeset v(op_t)={spare*(vdd - 0.9)} v(on_t)={spare*0.8}
.nodeset v(xout_t.zp)={spare*(vdd - 0.9)} v(xout_t.zn)={spare*0.8}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

let middle = supply/2
let case   = 0

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* Follower from 0.15 V every 0.3 V and at VDD - 0.15 V, at 0.3 V and
* VDD - 0.3 V (the ends of the unity-gain frequency's spread), at the gm peak
* and dip, then gains 2 and 4 at three output levels each and gain 8 with OUT
* at VDD/2. Each case is named by a tag and set by its INP and gain, which
* loop_levels.dat lists for the post script. The model's comparison
* (ngspice -D model_points=1 -D model_peak=V) needs only the follower at
* 0.3 V, VDD/2, VDD - 0.3 V and the gm peak that it gives.

let top   = supply - 0.15
let grid  = floor((top - 0.15)/0.3 + 1e-6) + 1
let spare_top = 1
if abs(0.15 + (grid - 1)*0.3 - top) < 0.01
  let spare_top = 0
end

if $?model_points
  set tags = ( mlow mmid mhigh mpeak )
  let inputs = vector(4)
  let inputs[0] = 0.3
  let inputs[1] = middle
  let inputs[2] = supply - 0.3
  let inputs[3] = $model_peak
  let gains = vector(4)*0 + 1
  alterparam spare = 0
else

* ----------------------------------------------------------------------------
* gm scan on the gm bench's copy, 50 mV grid from 0 V to VDD
* ----------------------------------------------------------------------------
* The peak and dip are sought where the follower can stand, 0.15 V to
* VDD - 0.15 V. The hand-over is the first common mode at which the N pair's
* share of gm reaches the P pair's. The first pass runs every other grid
* point and the second only the neighbours of its peak and dip, which saves
* a third of the operating points. Points not run stay out of the file.

  let scan_step = 0.05
  let scan_grid = floor(supply/scan_step + 0.5) + 1
  let vcm_grid = vector(scan_grid)*scan_step
  let vcm_grid[scan_grid - 1] = supply
  let gm_grid = vector(scan_grid)*0 - 1
  let gn_grid = vector(scan_grid)*0
  let gp_grid = vector(scan_grid)*0

  let todo = vector(scan_grid)*0
  let count = 0
  let k = 0
  while k < scan_grid
    let todo[count] = k
    let count = count + 1
    let k = k + 2
  end
  if todo[count - 1] < scan_grid - 1
    let todo[count] = scan_grid - 1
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
    let k = 0
    while k < scan_grid
      if (gm_grid[k] >= 0) & (vcm_grid[k] >= 0.15 - 1e-6) & (vcm_grid[k] <= top + 1e-6)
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
      end
      let k = k + 1
    end
    let count = 0
    foreach side -1 1
      let neighbour = high + $side
      if (neighbour >= 0) & (neighbour < scan_grid)
        let todo[count] = neighbour
        let count = count + 1
      end
      let neighbour = low + $side
      if (neighbour >= 0) & (neighbour < scan_grid)
        let todo[count] = neighbour
        let count = count + 1
      end
    end
    let pass = pass + 1
  end

  let points = 0
  let k = 0
  while k < scan_grid
    if gm_grid[k] >= 0
      let points = points + 1
    end
    let k = k + 1
  end
  let vcm_scan = vector(points)
  let gm_scan = vector(points)
  let gm_n = vector(points)
  let gm_p = vector(points)
  let n = 0
  let k = 0
  while k < scan_grid
    if gm_grid[k] >= 0
      let vcm_scan[n] = vcm_grid[k]
      let gm_scan[n] = gm_grid[k]
      let gm_n[n] = gn_grid[k]
      let gm_p[n] = gp_grid[k]
      let n = n + 1
    end
    let k = k + 1
  end
  setscale vcm_scan
  wrdata gm_scan.dat gm_scan gm_n gm_p

* The second pass's high and low are the scan's peak and dip, because it
* searched every point that was run.
  let handover = -1
  let k = 0
  while k < points
    if (handover < 0) & (gm_n[k] >= gm_p[k])
      let handover = k
    end
    let k = k + 1
  end
  if handover < 0
    echo "ERROR: the N pair's gm never reaches the P pair's"
    quit 1
  end
  let vcm_peak = vcm_grid[high]
  let vcm_dip = vcm_grid[low]
  let vcm_handover = vcm_scan[handover]
  echo "vcm_peak_v = $&vcm_peak"
  echo "vcm_dip_v = $&vcm_dip"
  echo "vcm_handover_v = $&vcm_handover"

* Gain 2 takes INP at the hand-over, as far as OUT can follow. Gain 4 cannot
* reach it with REF at VSS, so it runs at the top of its range instead.
  let inp_handover = vcm_handover
  if 2*inp_handover > top
    let inp_handover = top/2
  end

  set tags = ( f0p15 f0p45 f0p75 f1p05 f1p35 f1p65 f1p95 f2p25 f2p55 f2p85 f3p15 f3p45 )
  set tags = ( $tags ftop f0p30 fhigh fpeak fdip )
  set tags = ( $tags g2low g2mid g2handover g4low g4mid g4high g8 )
  let inputs = vector(24)
  let gains = vector(24)*0 + 1
  let k = 0
  while k < 12
    let inputs[k] = 0.15 + 0.3*k
    if k >= grid
      let inputs[k] = -1
    end
    let k = k + 1
  end
  let inputs[12] = top
  if spare_top = 0
    let inputs[12] = -1
  end
  let inputs[13] = 0.3
  let inputs[14] = supply - 0.3
  let inputs[15] = vcm_peak
  let inputs[16] = vcm_dip
  let inputs[17] = 0.3/2
  let inputs[18] = middle/2
  let inputs[19] = inp_handover
  let inputs[20] = 0.3/4
  let inputs[21] = middle/4
  let inputs[22] = (supply - 0.3)/4
  let inputs[23] = middle/8
  let k = 17
  while k < 20
    let gains[k] = 2
    let gains[k + 3] = 4
    let k = k + 1
  end
  let gains[23] = 8
  alterparam spare = 0
end

echo "tag inp gain" > loop_levels.dat
foreach tag $tags
  setplot const
  let level = inputs[case]
  let setting = gains[case]
  let case = case + 1

  if level >= 0
    echo "loop_case $tag inp $&level gain $&setting"
    echo "$tag $&level $&setting" >> loop_levels.dat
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
