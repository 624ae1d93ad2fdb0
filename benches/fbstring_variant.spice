* ============================================================================
* fbstring_variant.spice  -  gain string with swept lead capacitor and TG
* ============================================================================
* A bench copy of sikrail_fbstring for the review sweeps, never used in the
* macro. It must be kept in step with the cell by hand. The global
* parameters clead (F, 0 leaves the capacitor out) and tg_width (times the
* cell's gain-1 TG width) are set by the deck that includes it.

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------

.subckt fbstring_variant OUT FBN REF EN TAP0 TAP0B TAP1 TAP1B TAP2 TAP2B TAP3 TAP3B
+                        VDD VSS

* units, 25.2 kOhm each
xr1 OUT N1  VSS rppd w=2e-6 l=194e-6 m=1 b=0
xr2 N1  N2  VSS rppd w=2e-6 l=194e-6 m=1 b=0
xr3 N2  N3  VSS rppd w=2e-6 l=194e-6 m=1 b=0
xr4 N3  N4  VSS rppd w=2e-6 l=194e-6 m=1 b=0
xr5 N4  N5  VSS rppd w=2e-6 l=194e-6 m=1 b=0
xr6 N5  N6  VSS rppd w=2e-6 l=194e-6 m=1 b=0
xr7 N6  N7  VSS rppd w=2e-6 l=194e-6 m=1 b=0
xr8 N7  BOT VSS rppd w=2e-6 l=194e-6 m=1 b=0

* REF switch
xmref BOT EN REF VSS sg13_hv_nmos w=40u l=0.45u ng=8 m=1

* tap switches, gain 1 scaled
xmn0 FBN TAP0  OUT VSS sg13_hv_nmos w={5u*tg_width}  l=0.45u ng=2 m=1
xmp0 FBN TAP0B OUT VDD sg13_hv_pmos w={12u*tg_width} l=0.45u ng=2 m=1
xmn1 FBN TAP1  N4  VSS sg13_hv_nmos w=4u             l=0.45u ng=2 m=1
xmp1 FBN TAP1B N4  VDD sg13_hv_pmos w=10u            l=0.45u ng=2 m=1
xmn2 FBN TAP2  N6  VSS sg13_hv_nmos w=1u             l=0.45u ng=1 m=1
xmp2 FBN TAP2B N6  VDD sg13_hv_pmos w=2.5u           l=0.45u ng=1 m=1
xmn3 FBN TAP3  N7  VSS sg13_hv_nmos w=1u             l=0.45u ng=1 m=1
xmp3 FBN TAP3B N7  VDD sg13_hv_pmos w=2.5u           l=0.45u ng=1 m=1

* Lead capacitors. The gain-2 one is a square scaled from the cell's 38 um
* for 2.2 pF at the typical cap corner, and its perimeter share makes small
* values read slightly high. The gain-4 one is the cell's.
.if (clead > 0)
xclead N4 OUT cap_cmim w={38u*sqrt(clead/2.2p)} l={38u*sqrt(clead/2.2p)} m=1
.endif
xclead4 N6 OUT cap_cmim w=16u l=16u m=1

* wire loads
xcw1 FBN VSS cparasitic C=20f
xcw2 N4  VSS cparasitic C=5f
xcw3 N6  VSS cparasitic C=5f
xcw4 N7  VSS cparasitic C=5f

.ends fbstring_variant

* ----------------------------------------------------------------------------
* Core with the variant string
* ----------------------------------------------------------------------------
* Pins as sikrail_core, so AOUT and OUT stay apart for the loop probe.

.subckt core_variant INP INN AOUT OUT REF IREF BIAS_EN OUT_EN TAP3 TAP2 TAP1 TAP0
+                    VDDD VDD VSS

* level shifters
xls_bias BIAS_EN BEN  BENB  VDDD VDD VSS sikrail_lshift
xls_out  OUT_EN  OEN  OENB  VDDD VDD VSS sikrail_lshift
xls_tap0 TAP0    T0   T0B   VDDD VDD VSS sikrail_lshift
xls_tap1 TAP1    T1   T1B   VDDD VDD VSS sikrail_lshift
xls_tap2 TAP2    T2   T2B   VDDD VDD VSS sikrail_lshift
xls_tap3 TAP3    T3   T3B   VDDD VDD VSS sikrail_lshift

* op-amp
xamp INP INN AOUT IREF BEN BENB OEN OENB VT VT L2 L2 VDD VSS sikrail_opamp

* string
xstring OUT INN REF OEN T0 T0B T1 T1B T2 T2B T3 T3B VDD VSS fbstring_variant

.ends core_variant
