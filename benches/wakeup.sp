* wakeup  -  enable to OUT within 0.1 % of final, follower at VDD/2
* The load returns to VSS for the first wake-up and to VDD for the second, so
* OUT starts at a rail while the macro sleeps. Both wake-ups run in one
* transient because d_cosim does not restart for a second one.

.include $ROOT/spice/sikrail_opamp.spice
.include $ROOT/spice/sikrail_wells.spice
.include $ROOT/spice/sikrail.spice
.include $ROOT/spice/sikrail_seq.spice

.csparam supply = {vdd}

* The sleeping macro leaves high-impedance nodes that defeat gmin and source
* stepping, so a small shunt on every node keeps the operating point defined.
.option rshunt=1e12

* The default charge tolerance (10 fC) makes every clock edge in the
* sequencer's buffers a run of ps steps. At 1 pC the digital nodes take ns
* steps, while the bias lines and the Miller and load capacitors keep their
* relative tolerance, because they hold more than 1 pC.
.option chgtol=1e-12

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vref  vdd_ref 0 {vdd}
iref  vdd_ref iref 2u

* sequencer stimulus, en off the clock grid
vclk  clk_s 0 pulse(0 {vddd} 0 1n 1n 61.5n 125n)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 500n 0 502n {vddd})
rrst  rst_s rst_n 10k
ven   en_s 0 pwl(0 0 1.03u 0 1.032u {vddd} 16u {vddd} 16.002u 0 20.03u 0 20.032u {vddd})
ren   en_s en 10k
rg1   gain1 0 10k
rg0   gain0 0 10k

xseq  clk rst_n en gain1 gain0 ben oen tap3 tap2 tap1 tap0 ready vddd 0 sikrail_seq

vin   in_s 0 {vdd/2}
rin   in_s inp 50

xdut  inp inn out 0 iref ben oen tap3 tap2 tap1 tap0 vddd vdd 0 sikrail
cinn  inn 0 0.2p

rl    out ret 10k
vret  ret 0 pwl(0 0 16.5u 0 16.6u {vdd})
cl    out 0 10p

.control
set num_threads = 1
save v(en) v(out) v(inp)
tran 20n 35u

* first run up to 16 us, second run from 18 us with the macro asleep and
* OUT at VDD
let cut = floor(mean(time lt 16u)*length(time) + 0.5) - 1
let first = floor(mean(time lt 18u)*length(time) + 0.5)
let last = length(time) - 1
let t_lo = time[0,$&cut]
let en_lo = v(en)[0,$&cut]
let out_lo = v(out)[0,$&cut]
let inp_lo = v(inp)[0,$&cut]
let t_hi = time[$&first,$&last]
let en_hi = v(en)[$&first,$&last]
let out_hi = v(out)[$&first,$&last]
let inp_hi = v(inp)[$&first,$&last]
set run = $curplot

set wr_singlescale
set wr_vecnames
setplot new
let t = {$run}.t_lo
let en = {$run}.en_lo
let out = {$run}.out_lo
let inp = {$run}.inp_lo
setscale t
wrdata wakeup_lo.dat en out inp
setplot new
let t = {$run}.t_hi
let en = {$run}.en_hi
let out = {$run}.out_hi
let inp = {$run}.inp_hi
setscale t
wrdata wakeup_hi.dat en out inp
.endc
.end
