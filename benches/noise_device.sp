* One-device noise check
* ============================================================================
* noise_device.sp  -  60 um2 hv NMOS input noise in weak inversion
* ============================================================================

.param idrain = 1u

.csparam drain_current = {idrain}

* ----------------------------------------------------------------------------
* Common source, W/L = 20u/3u
* ----------------------------------------------------------------------------
* The drain resistor is noiseless, so the input noise is the device's own.
* A second device with its drain held at VDD - 1 V gives gm at a fixed
* drain voltage.

vdd   vdd   0 {vdd}
rload vdd   d 1meg noisy=0
vg    g     0 dc 0.5 ac 1
xm1   d     g 0 0 sg13_hv_nmos w=20u l=3u ng=1 m=1

vfix  fixed 0 {vdd - 1}
xm2   fixed g 0 0 sg13_hv_nmos w=20u l=3u ng=1 m=1

.control
set num_threads = 1

* gate voltage for the drain current
dc vg 0.2 1.0 1m
let id = -i(vfix)
let gm = deriv(id)
meas dc vgs_v when id=const.drain_current
meas dc gm_s find gm when id=const.drain_current
let gm_id_per_v = gm_s/const.drain_current
echo "gm_id_per_v = $&gm_id_per_v"

alter vg dc = $&vgs_v
op
let idrain_ua = -i(vdd)*1e6
echo "idrain_ua = $&idrain_ua"

noise v(d) vg lin 1 1k 1k
let en_1k_nv = inoise_spectrum*1e9
echo "en_1k_nv = $&en_1k_nv"
.endc
.end
