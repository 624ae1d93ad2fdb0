* Level shifter check
* ==========================================================================
* lshift_check.sp  -  sikrail_lshift delays, static current, VDDD loss
* ==========================================================================

.param tedge    = 0.5n
.param rsource  = 1k
.param cload    = 50f

* Every supply starts at 0 V. The VDDD-loss detector stores its charge
* during power-up, so an operating point with the supplies on is no start.

* --------------------------------------------------------------------------
* Switching with VDDD present
* --------------------------------------------------------------------------

vsup_a   vdd_a  0 pwl(0 0 1u {vdd})
vcore_a  vddd_a 0 pwl(0 0 2u 0 3u {vddd})
vin_a    drv_a  0 pwl(0 0 6u 0 {6u+tedge} {vddd} 10u {vddd} {10u+tedge} 0)
rin_a    drv_a  in_a {rsource}
xshift_a in_a out_a outb_a vddd_a vdd_a 0 sikrail_lshift
xload_a1 out_a  0 cparasitic c={cload}
xload_a2 outb_a 0 cparasitic c={cload}

* --------------------------------------------------------------------------
* VDD ramps of 1 us and 100 us with VDDD at 0
* --------------------------------------------------------------------------

vsup_b   vdd_b  0 pwl(0 0 10u 0 11u {vdd})
vcore_b  vddd_b 0 0
rin_b    in_b   0 {rsource}
xshift_b in_b out_b outb_b vddd_b vdd_b 0 sikrail_lshift
xload_b1 out_b  0 cparasitic c={cload}
xload_b2 outb_b 0 cparasitic c={cload}

vsup_c   vdd_c  0 pwl(0 0 10u 0 110u {vdd})
vcore_c  vddd_c 0 0
rin_c    in_c   0 {rsource}
xshift_c in_c out_c outb_c vddd_c vdd_c 0 sikrail_lshift
xload_c1 out_c  0 cparasitic c={cload}
xload_c2 outb_c 0 cparasitic c={cload}

* --------------------------------------------------------------------------
* VDDD lost in 1 us and in 100 us while IN is high
* --------------------------------------------------------------------------
* IN comes from logic on VDDD, so it collapses with VDDD. In the fast case
* VDDD returns at 200 us with IN high, and OUT must follow IN again
* (time from the start of that 1 us ramp).

vsup_d   vdd_d  0 pwl(0 0 1u {vdd})
vcore_d  vddd_d 0 pwl(0 0 2u 0 3u {vddd} 20u {vddd} 21u 0 200u 0 201u {vddd})
vin_d    drv_d  0 pwl(0 0 5u 0 {5u+tedge} {vddd} 20u {vddd} 21u 0 200u 0 201u {vddd})
rin_d    drv_d  in_d {rsource}
xshift_d in_d out_d outb_d vddd_d vdd_d 0 sikrail_lshift
xload_d1 out_d  0 cparasitic c={cload}
xload_d2 outb_d 0 cparasitic c={cload}

vsup_e   vdd_e  0 pwl(0 0 1u {vdd})
vcore_e  vddd_e 0 pwl(0 0 2u 0 3u {vddd} 20u {vddd} 120u 0)
vin_e    drv_e  0 pwl(0 0 5u 0 {5u+tedge} {vddd} 20u {vddd} 120u 0)
rin_e    drv_e  in_e {rsource}
xshift_e in_e out_e outb_e vddd_e vdd_e 0 sikrail_lshift
xload_e1 out_e  0 cparasitic c={cload}
xload_e2 outb_e 0 cparasitic c={cload}

.csparam vdd  = {vdd}
.csparam vddd = {vddd}
.option method=gear reltol=1e-4
.save v(in_a) v(out_a) v(outb_a) i(vsup_a) i(vcore_a)
.save v(vdd_b) v(out_b) v(outb_b) i(vsup_b) i(vcore_b)
.save v(vdd_c) v(out_c) v(outb_c) i(vsup_c) i(vcore_c)
.save v(vddd_d) v(out_d) v(outb_d) i(vsup_d) i(vcore_d)
.save v(vddd_e) v(out_e) v(outb_e)

.control
set num_threads=1

* ==========================================================================
* Delays and static current
* ==========================================================================

tran 1n 14u
let half_in  = vddd/2
let half_out = vdd/2
let tpd_out_rise_s  = -1
let tpd_out_fall_s  = -1
let tpd_outb_rise_s = -1
let tpd_outb_fall_s = -1
meas tran tpd_out_rise_s  trig v(in_a) val=half_in rise=1 targ v(out_a)  val=half_out rise=1 td=5u
meas tran tpd_out_fall_s  trig v(in_a) val=half_in fall=1 targ v(out_a)  val=half_out fall=1 td=9u
meas tran tpd_outb_fall_s trig v(in_a) val=half_in rise=1 targ v(outb_a) val=half_out fall=1 td=5u
meas tran tpd_outb_rise_s trig v(in_a) val=half_in fall=1 targ v(outb_a) val=half_out rise=1 td=9u
if (tpd_out_rise_s le 0) or (tpd_out_fall_s le 0) or (tpd_outb_rise_s le 0) or (tpd_outb_fall_s le 0)
  echo "error: a delay measure failed"
  quit 1
end
let delays = vector(4)
let delays[0] = tpd_out_rise_s
let delays[1] = tpd_out_fall_s
let delays[2] = tpd_outb_rise_s
let delays[3] = tpd_outb_fall_s

* supply current at the VDD and VDDD pins together
let supply_a = -i(vsup_a) - i(vcore_a)
meas tran idd_high_a avg supply_a from=8u to=10u
meas tran idd_low_a  avg supply_a from=12u to=14u

let tpd_out_rise_ns  = tpd_out_rise_s * 1e9
let tpd_out_fall_ns  = tpd_out_fall_s * 1e9
let tpd_outb_rise_ns = tpd_outb_rise_s * 1e9
let tpd_outb_fall_ns = tpd_outb_fall_s * 1e9
let tpd_worst_ns     = vecmax(delays) * 1e9
let idd_high_na      = idd_high_a * 1e9
let idd_low_na       = idd_low_a * 1e9

echo "tpd_out_rise_ns = $&tpd_out_rise_ns"
echo "tpd_out_fall_ns = $&tpd_out_fall_ns"
echo "tpd_outb_rise_ns = $&tpd_outb_rise_ns"
echo "tpd_outb_fall_ns = $&tpd_outb_fall_ns"
echo "tpd_worst_ns = $&tpd_worst_ns"
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"
let idd_present = vector(2)
let idd_present[0] = idd_high_na
let idd_present[1] = idd_low_na
let idd_present_worst = vecmax(idd_present)
set idd_present_na = "$&idd_present_worst"

* ==========================================================================
* VDDD absent
* ==========================================================================
* The time to off runs from the end of each ramp or fall to the last
* sample at which OUT is above 10% of VDD or OUTB below 90%. It is 0 when
* the outputs are already off there, and reaches the end of the run when
* they never settle.

tran 10n 300u
let bad_b = (v(out_b) gt 0.1*v(vdd_b)) or (v(outb_b) lt 0.9*v(vdd_b))
let bad_c = (v(out_c) gt 0.1*v(vdd_c)) or (v(outb_c) lt 0.9*v(vdd_c))
let bad_d = (v(out_d) gt 0.1*vdd) or (v(outb_d) lt 0.9*vdd)
let bad_e = (v(out_e) gt 0.1*vdd) or (v(outb_e) lt 0.9*vdd)
let lost_window = time lt 200u
let last_bad = vector(4)
let last_bad[0] = vecmax(time * bad_b)
let last_bad[1] = vecmax(time * bad_c)
let last_bad[2] = vecmax(time * bad_d * lost_window)
let last_bad[3] = vecmax(time * bad_e)
let times_off = vector(4)
let times_off[0] = last_bad[0] - 11u
let times_off[1] = last_bad[1] - 110u
let times_off[2] = last_bad[2] - 21u
let times_off[3] = last_bad[3] - 120u
let times_off = (times_off + abs(times_off)) * 0.5e6
let t_off_ramp1_us   = times_off[0]
let t_off_ramp100_us = times_off[1]
let t_off_lost1_us   = times_off[2]
let t_off_lost100_us = times_off[3]
let t_off_worst_us   = vecmax(times_off)

let supply_b = -i(vsup_b) - i(vcore_b)
let supply_c = -i(vsup_c) - i(vcore_c)
let supply_d = -i(vsup_d) - i(vcore_d)
meas tran idd_absent_ramp1_a   avg supply_b from=250u to=300u
meas tran idd_absent_ramp100_a avg supply_c from=250u to=300u
meas tran idd_absent_lost_a    avg supply_d from=150u to=199u
let absent = vector(3)
let absent[0] = idd_absent_ramp1_a
let absent[1] = idd_absent_ramp100_a
let absent[2] = idd_absent_lost_a
let idd_absent_na = vecmax(absent) * 1e9
let idd_worst_na  = idd_absent_na
if $idd_present_na gt idd_worst_na
  let idd_worst_na = $idd_present_na
end

echo "idd_absent_na = $&idd_absent_na"
echo "idd_worst_na = $&idd_worst_na"
echo "t_off_ramp1_us = $&t_off_ramp1_us"
echo "t_off_ramp100_us = $&t_off_ramp100_us"
echo "t_off_lost1_us = $&t_off_lost1_us"
echo "t_off_lost100_us = $&t_off_lost100_us"
echo "t_off_worst_us = $&t_off_worst_us"

* supply level where the outputs settled off
let at_ramp1 = last_bad[0]
let at_ramp100 = last_bad[1]
let at_lost1 = last_bad[2]
let at_lost100 = last_bad[3]
meas tran vdd_off_ramp1_v    find v(vdd_b)  at=at_ramp1
meas tran vdd_off_ramp100_v  find v(vdd_c)  at=at_ramp100
meas tran vddd_off_lost1_v   find v(vddd_d) at=at_lost1
meas tran vddd_off_lost100_v find v(vddd_e) at=at_lost100

* recovery once VDDD returns
let half_out = vdd/2
let t_return_s = -1
meas tran t_return_s when v(out_d)=half_out rise=last
if t_return_s lt 200u
  echo "error: OUT did not follow IN after VDDD returned"
  quit 1
end
let t_return_ns = (t_return_s - 200u) * 1e9
echo "t_return_ns = $&t_return_ns"
.endc
.end
