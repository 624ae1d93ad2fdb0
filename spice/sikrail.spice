* ============================================================================
* sikrail.spice  -  Sikrail macro: op-amp, feedback string, level shifters
* ============================================================================

* ----------------------------------------------------------------------------
* Core with the break points of the op-amp's loops as separate pins
* ----------------------------------------------------------------------------
* The loop bench breaks AOUT from OUT with its probe, and the loops bench
* breaks VT from VTG and L2 from L2G. Everywhere else each pair is joined in
* sikrail below.

.subckt sikrail_core INP INN AOUT OUT REF IREF BIAS_EN OUT_EN TAP3 TAP2 TAP1 TAP0
+                    VT VTG L2 L2G VDDD VDD VSS

* level shifters, 1.2 V to VDD
xls_bias BIAS_EN BEN  BENB  VDDD VDD VSS sikrail_lshift
xls_out  OUT_EN  OEN  OENB  VDDD VDD VSS sikrail_lshift
xls_tap0 TAP0    T0   T0B   VDDD VDD VSS sikrail_lshift
xls_tap1 TAP1    T1   T1B   VDDD VDD VSS sikrail_lshift
xls_tap2 TAP2    T2   T2B   VDDD VDD VSS sikrail_lshift
xls_tap3 TAP3    T3   T3B   VDDD VDD VSS sikrail_lshift

* op-amp
xamp INP INN AOUT IREF BEN BENB OEN OENB VT VTG L2 L2G VDD VSS sikrail_opamp

* feedback string and taps
xstring OUT INN REF OEN T0 T0B T1 T1B T2 T2B T3 T3B VDD VSS sikrail_fbstring

.ends sikrail_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt sikrail INP INN OUT REF IREF BIAS_EN OUT_EN TAP3 TAP2 TAP1 TAP0 VDDD VDD VSS
xcore INP INN OUT OUT REF IREF BIAS_EN OUT_EN TAP3 TAP2 TAP1 TAP0 VT VT L2 L2
+     VDDD VDD VSS sikrail_core
.ends sikrail
