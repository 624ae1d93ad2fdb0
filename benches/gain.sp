* DC gain bench
* ============================================================================
* gain.sp  -  closed-loop DC gain at gains 1, 2, 4 and 8
* ============================================================================
* Each gain has its own copy of the macro, read at two input levels, so the
* copy's offset drops out of the gain. Copies at one level each would add the
* offset difference of two draws, about 0.5 % sigma at gain 8.
* One source feeds all four copies through a divider, so both levels are
* points of one DC sweep and the second starts from the first one's solution.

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

.csparam supply = {vdd}

* The kit's rppd model leaves internal nodes singular at ff_cold, and gmin
* stepping then fails, so a small shunt on every node keeps the operating
* point defined.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------

vdd    vdd     0 {vdd}
vddd   vddd    0 {vddd}
vref   vdd_ref 0 {vdd}
vmid   mid     0 {vdd/2}

* ----------------------------------------------------------------------------
* Enables at VDDD level through 1 kOhm
* ----------------------------------------------------------------------------

vben   ben_s   0 {vddd}
voen   oen_s   0 {vddd}
vtap   tap_s   0 {vddd}

* ----------------------------------------------------------------------------
* Input levels, VDD/4 and 3 VDD/4 divided by the gain
* ----------------------------------------------------------------------------

vin    in1_s   0     {0.25*vdd}
rdiv2  in1_s   in2_s 20
rdiv4  in2_s   in4_s 10
rdiv8  in4_s   in8_s 5
rdiv0  in8_s   0     5

* ----------------------------------------------------------------------------
* Gain 1
* ----------------------------------------------------------------------------

iref1  vdd_ref iref1 2u
rben1  ben_s   ben1  1k
roen1  oen_s   oen1  1k
rtp01  tap_s   tp01  1k
rtp11  tp11    0     1k
rtp21  tp21    0     1k
rtp31  tp31    0     1k
rin1   in1_s   inp1  50
xg1    inp1 inn1 out1 0 iref1 ben1 oen1 tp31 tp21 tp11 tp01 vddd vdd 0 sikrail
cinn1  inn1    0     0.2p
rl1    out1    mid   10k
cl1    out1    0     10p

* ----------------------------------------------------------------------------
* Gain 2
* ----------------------------------------------------------------------------

iref2  vdd_ref iref2 2u
rben2  ben_s   ben2  1k
roen2  oen_s   oen2  1k
rtp02  tp02    0     1k
rtp12  tap_s   tp12  1k
rtp22  tp22    0     1k
rtp32  tp32    0     1k
rin2   in2_s   inp2  50
xg2    inp2 inn2 out2 0 iref2 ben2 oen2 tp32 tp22 tp12 tp02 vddd vdd 0 sikrail
cinn2  inn2    0     0.2p
rl2    out2    mid   10k
cl2    out2    0     10p

* ----------------------------------------------------------------------------
* Gain 4
* ----------------------------------------------------------------------------

iref4  vdd_ref iref4 2u
rben4  ben_s   ben4  1k
roen4  oen_s   oen4  1k
rtp04  tp04    0     1k
rtp14  tp14    0     1k
rtp24  tap_s   tp24  1k
rtp34  tp34    0     1k
rin4   in4_s   inp4  50
xg4    inp4 inn4 out4 0 iref4 ben4 oen4 tp34 tp24 tp14 tp04 vddd vdd 0 sikrail
cinn4  inn4    0     0.2p
rl4    out4    mid   10k
cl4    out4    0     10p

* ----------------------------------------------------------------------------
* Gain 8
* ----------------------------------------------------------------------------

iref8  vdd_ref iref8 2u
rben8  ben_s   ben8  1k
roen8  oen_s   oen8  1k
rtp08  tp08    0     1k
rtp18  tp18    0     1k
rtp28  tp28    0     1k
rtp38  tap_s   tp38  1k
rin8   in8_s   inp8  50
xg8    inp8 inn8 out8 0 iref8 ben8 oen8 tp38 tp28 tp18 tp08 vddd vdd 0 sikrail
cinn8  inn8    0     0.2p
rl8    out8    mid   10k
cl8    out8    0     10p

.control
set num_threads = 1
save v(inp1) v(inp2) v(inp4) v(inp8) v(out1) v(out2) v(out4) v(out8)

* low level (OUT near VDD/4), then high level (OUT near 3 VDD/4)
let level_low  = 0.25*supply
let level_high = 0.75*supply
let level_step = level_high - level_low
dc vin $&level_low $&level_high $&level_step
let points = length(v(out1))
if points ne 2
  echo "gain: the sweep gave $&points points, 2 expected"
  quit 1
end
let in_low   = vector(4)
let out_low  = vector(4)
let in_high  = vector(4)
let out_high = vector(4)
let in_low[0]   = v(inp1)[0]
let in_low[1]   = v(inp2)[0]
let in_low[2]   = v(inp4)[0]
let in_low[3]   = v(inp8)[0]
let out_low[0]  = v(out1)[0]
let out_low[1]  = v(out2)[0]
let out_low[2]  = v(out4)[0]
let out_low[3]  = v(out8)[0]
let in_high[0]  = v(inp1)[1]
let in_high[1]  = v(inp2)[1]
let in_high[2]  = v(inp4)[1]
let in_high[3]  = v(inp8)[1]
let out_high[0] = v(out1)[1]
let out_high[1] = v(out2)[1]
let out_high[2] = v(out4)[1]
let out_high[3] = v(out8)[1]

* gains and the worst error
let nominal = vector(4)
let nominal[0] = 1
let nominal[1] = 2
let nominal[2] = 4
let nominal[3] = 8
let gain = (out_high - out_low) / (in_high - in_low)
let error = 100*abs(gain/nominal - 1)
let gain_error_pct = vecmax(error)
let error_1 = error[0]
let error_2 = error[1]
let error_4 = error[2]
let error_8 = error[3]
echo "gain_error_pct = $&gain_error_pct"
echo "gain_error_pct_g1 = $&error_1"
echo "gain_error_pct_g2 = $&error_2"
echo "gain_error_pct_g4 = $&error_4"
echo "gain_error_pct_g8 = $&error_8"
.endc
.end
