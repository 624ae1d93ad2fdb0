* Start-up bench
* ============================================================================
* startup.sp  -  follower woken from power-down at one common-mode point
* ============================================================================
* The enables follow the sequencer's order without the sequencer itself, so
* each point is a short transient of the macro alone.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice

.param t_bias  = 0.5u
.param t_out   = {t_bias + 5u}
.param t_check = {t_bias + 10u}
.param t_edge  = 3n
.csparam check = {t_check}

* The sleeping macro leaves high-impedance nodes that defeat gmin and source
* stepping, so a small shunt on every node keeps the operating point defined.
.option rshunt=1e12

* Only the state 10 us after enable is judged, so a charge tolerance of 10 pC
* lets the steps grow between the edges. OUT then moved by less than 0.2 uV at
* every point against the default (tt and ss_hot). Steps above 10 ns stopped
* some runs at ff_cold with too small a time step (20 ns at 0.15 V once the
* output devices were widened), so that limit stays.
.option chgtol=1e-11

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------

vdd    vdd     0 {vdd}
vddd   vddd    0 {vddd}
vref   vdd_ref 0 {vdd}
iref   vdd_ref iref 2u
vmid   mid     0 {vdd/2}

* ----------------------------------------------------------------------------
* Enables at VDDD level through 1 kOhm
* ----------------------------------------------------------------------------
* OUT_EN follows BIAS_EN by 40 cycles of 8 MHz. The gain-1 tap is on from the
* start, as the sequencer leaves it.

vben   ben_s   0 pwl(0 0 {t_bias} 0 {t_bias + t_edge} {vddd})
voen   oen_s   0 pwl(0 0 {t_out} 0 {t_out + t_edge} {vddd})
vtap0  tap0_s  0 {vddd}
rben   ben_s   ben  1k
roen   oen_s   oen  1k
rtap0  tap0_s  tap0 1k
rtap1  tap1    0    1k
rtap2  tap2    0    1k
rtap3  tap3    0    1k

* ----------------------------------------------------------------------------
* Follower at the common-mode point
* ----------------------------------------------------------------------------

vin    in_s    0 {min(0.15 + 0.3*point, vdd - 0.15)}
rin    in_s    inp 50

xdut   inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn   inn     0   0.2p

rl     out     mid 10k
cl     out     0   10p

.control
set num_threads = 1
save v(inp) v(out)
let t_stop = check
tran 10n $&t_stop 0 10n

* OUT against INP at the last point, 10 us after BIAS_EN
let last = length(time) - 1
let t_last = time[last]
if abs(t_last - t_stop) > 1n
  echo "startup: transient ended at $&t_last"
  quit 1
end
let vin_v = v(inp)[last]
let error_mv = 1e3*abs(v(out)[last] - v(inp)[last])
let stuck_points = 0
if error_mv > 10
  let stuck_points = 1
end
echo "stuck_points = $&stuck_points"
echo "startup_vin_v = $&vin_v"
echo "startup_error_mv = $&error_mv"
.endc
.end
