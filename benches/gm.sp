* gm  -  input transconductance from 0 V to VDD common mode
* The op-amp is built from its blocks so that the summing nodes OP and ON can
* be AC-grounded. A resistive loop holds OUT near VDD/2 at DC.

* leaf cells, so the deck also serves a configuration that lists one of them
.include $ROOT/build/cells/sikrail_bias.spice
.include $ROOT/build/cells/sikrail_input.spice
.include $ROOT/build/cells/sikrail_summing.spice
.include $ROOT/build/cells/sikrail_output.spice
.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice

.param vstep = 0.05
.csparam supply = {vdd}
.csparam step = {vstep}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12 klu

vdd   vdd 0 {vdd}
iref  vdd_ref iref 2u
vref  vdd_ref 0 {vdd}
ren   en_src en 1k
ven   en_src 0 {vdd}
renb  enb_src enb 1k
venb  enb_src 0 0
roen  oen_src oen 1k
voen  oen_src 0 {vdd}
roenb oenb_src oenb 1k
voenb oenb_src 0 0

* input at Vcm through 50 Ohm, with the AC test signal
vcmsrc cm 0 dc 1.65 ac 1
rinp  cm inp 50

* DC loop: OUT - R - INN - R - vloop, with vloop = 2 Vcm - VDD/2
vloop loopref 0 dc 0
rfb1  out inn 100k
rfb2  inn loopref 100k
cinn  inn 0 1

* blocks, with the tail currents brought out for the ramps
xbias  iref en enb vbn vbnc vbp vbpc vdd 0 sikrail_bias
xinput inp inn ndp ndn pdp pdn vbn vbp en enb vdd 0 sikrail_input
vndp   ndp ndp_s 0
vndn   ndn ndn_s 0
vpdp   pdp pdp_s 0
vpdn   pdn pdn_s 0
xsum   ndp_s ndn_s pdp_s pdn_s op on vbnc vbp vbpc vt vt l2 l2 vdd 0 sikrail_summing
xout   op on out vbn vbp vabp vabn en enb oen oenb vdd 0 sikrail_output
xwells xinput.sp xinput.g1 xinput.xp xinput.sn op xout.rp1 0 sikrail_wells

* summing nodes AC-grounded
vgop  op opg 0
cop   opg 0 1
vgon  on ong 0
con   ong 0 1

rl    out 0 1meg

.control
set num_threads = 1
let points = floor(supply/step + 0.5) + 1
let vcm = vector(points)*step
let vcm[points - 1] = supply
let gm = vector(points)*0
let i_n = vector(points)*0
let i_p = vector(points)*0
let k = 0
while const.k < const.points
  alter vcmsrc dc = const.vcm[const.k]
  alter vloop dc = 2*const.vcm[const.k] - const.supply/2
  op
  let const.i_n[const.k] = -(i(vndp) + i(vndn))
  let const.i_p[const.k] = i(vpdp) + i(vpdn)
  ac lin 1 1k 1k
  let const.gm[const.k] = -real(i(vgop) + i(vgon))
  let const.k = const.k + 1
end
setplot const
setscale vcm
set wr_singlescale
set wr_vecnames
wrdata gm.dat gm
wrdata ramps.dat i_n i_p
.endc
.end
