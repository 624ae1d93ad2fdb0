* Feedback string check
* ==========================================================================
* fbstring_check.sp  -  sikrail_fbstring gains, switches, FBN load
* ==========================================================================

.param rsource = 1k

* --------------------------------------------------------------------------
* String under test, FBN loaded by the op-amp input only
* --------------------------------------------------------------------------
* A 1.5 pF cap_cmim stands in for the op-amp's inverting input. OUT and
* REF are driven stiffly, the controls at VDD level through rsource.

vsup    vdd      0 {vdd}
vout    out      0 dc {vdd/2} ac 1
vref    ref      0 0
iprobe  0        fbn 0
xinput  fbn      0 cap_cmim w=31.6u l=31.6u m=1

ven     en_drv   0 {vdd}
vtap0   tap0_drv 0 0
vtap1   tap1_drv 0 0
vtap2   tap2_drv 0 0
vtap3   tap3_drv 0 0
vtapb0  tap0b_drv 0 {vdd}
vtapb1  tap1b_drv 0 {vdd}
vtapb2  tap2b_drv 0 {vdd}
vtapb3  tap3b_drv 0 {vdd}
ren     en_drv   en    {rsource}
rtap0   tap0_drv tap0  {rsource}
rtap1   tap1_drv tap1  {rsource}
rtap2   tap2_drv tap2  {rsource}
rtap3   tap3_drv tap3  {rsource}
rtapb0  tap0b_drv tap0b {rsource}
rtapb1  tap1b_drv tap1b {rsource}
rtapb2  tap2b_drv tap2b {rsource}
rtapb3  tap3b_drv tap3b {rsource}

xstring out fbn ref en tap0 tap0b tap1 tap1b tap2 tap2b tap3 tap3b vdd 0 sikrail_fbstring

* --------------------------------------------------------------------------
* Second copy for the capacitance that the cell adds at FBN
* --------------------------------------------------------------------------
* Its FBN is driven by an AC source alone, so the bench capacitor is out
* of the reading. The gain-1 TG is on or every TG is off.

vout_c  out_c    0 {vdd/2}
vfbn_c  fbn_c    0 dc {vdd/2} ac 1
vsel_c  sel_c_drv  0 {vdd}
vselb_c selb_c_drv 0 0
rsel_c  sel_c_drv  sel_c  {rsource}
rselb_c selb_c_drv selb_c {rsource}
roff_c  off_c    0 {rsource}
roffb_c offb_c   vdd {rsource}
ren_c   en_drv   en_c {rsource}
xcap    out_c fbn_c 0 en_c sel_c selb_c off_c offb_c off_c offb_c off_c offb_c vdd 0 sikrail_fbstring

* Tight reltol, because the gain errors are read to 0.01%.
.csparam vdd = {vdd}
.option reltol=1e-6

.control
set num_threads=1

* ==========================================================================
* DC gain at each tap, OUT at VDD/2
* ==========================================================================

let rail = vdd
set rail = "$&rail"
foreach tap 0 1 2 3
  alter vtap0 dc=0
  alter vtap1 dc=0
  alter vtap2 dc=0
  alter vtap3 dc=0
  alter vtapb0 dc=$rail
  alter vtapb1 dc=$rail
  alter vtapb2 dc=$rail
  alter vtapb3 dc=$rail
  alter vtap$tap dc=$rail
  alter vtapb$tap dc=0
  op
  let gain = v(out) / v(fbn)
  let error = (gain / 2^$tap - 1) * 100
  set gain_$tap = "$&gain"
  set error_$tap = "$&error"
  if $tap eq 3
    let r_ref = (v(xstring.bot) - v(ref)) / i(vref)
    let r_string = v(out) / (-i(vout)) / 1e3
    set r_ref_ohm = "$&r_ref"
    set r_string_kohm = "$&r_string"
  end
end

* ==========================================================================
* Lead capacitor at gain 2
* ==========================================================================
* FBN/OUT stays flat well past the loop crossover when C_lead matches the
* capacitance at FBN.

alter vtap1 dc=$rail
alter vtapb1 dc=0
alter vtap3 dc=0
alter vtapb3 dc=$rail
ac lin 1 2meg 2meg
let lag = -180 / pi * ph(v(fbn) / v(out))
set lag_gain2_deg = "$&lag"

* ==========================================================================
* Gain-1 TG resistance, FBN from 0 V to VDD
* ==========================================================================

alter vtap1 dc=0
alter vtapb1 dc=$rail
alter vtap0 dc=$rail
alter vtapb0 dc=0
alter iprobe dc=1u
dc vout 0 $rail 0.05
let r_tg = (v(fbn) - v(out)) / 1u
let r_tg1_ohm = vecmax(r_tg)
set r_tg1_ohm = "$&r_tg1_ohm"
alter iprobe dc=0

* ==========================================================================
* Capacitance added at FBN
* ==========================================================================

ac lin 1 1meg 1meg
let c_gain1 = imag(-i(vfbn_c)) / (2 * pi * frequency) * 1e15
set c_fbn_gain1_ff = "$&c_gain1"
alter vsel_c dc=0
alter vselb_c dc=$rail
ac lin 1 1meg 1meg
let c_off = imag(-i(vfbn_c)) / (2 * pi * frequency) * 1e15
set c_fbn_off_ff = "$&c_off"

* ==========================================================================
* Figures
* ==========================================================================

echo "gain_1 = $gain_0"
echo "gain_2 = $gain_1"
echo "gain_4 = $gain_2"
echo "gain_8 = $gain_3"
echo "gain_error_1_pct = $error_0"
echo "gain_error_2_pct = $error_1"
echo "gain_error_4_pct = $error_2"
echo "gain_error_8_pct = $error_3"
echo "lag_gain2_deg = $lag_gain2_deg"
echo "r_tg1_ohm = $r_tg1_ohm"
echo "r_ref_ohm = $r_ref_ohm"
echo "r_string_kohm = $r_string_kohm"
echo "c_fbn_gain1_ff = $c_fbn_gain1_ff"
echo "c_fbn_off_ff = $c_fbn_off_ff"
.endc
.end
