* ============================================================================
* sikrail_opamp.spice  -  Sikrail op-amp core: bias, input, summing, output
* ============================================================================

* VT and VTG (source regulation) and L2 and L2G (bottom mirror) are the two
* halves of the summing stage's local loops. Each pair is joined above the
* op-amp, in sikrail or in a testbench of the op-amp alone, and the loops
* testbench breaks them with its probes.

.subckt sikrail_opamp INP INN OUT IREF BIAS_EN BIAS_ENB OUT_EN OUT_ENB VT VTG L2 L2G
+                     VDD VSS

* bias lines
xbias  IREF BIAS_EN BIAS_ENB VBN VBNC VBP VBPC VDD VSS
+      sikrail_bias

* complementary input pairs
xinput INP INN NDP NDN PDP PDN VBN VBP BIAS_EN BIAS_ENB VDD VSS
+      sikrail_input

* folded-cascode summing stage
xsum   NDP NDN PDP PDN OP ON VBNC VBP VBPC VT VTG L2 L2G VDD VSS
+      sikrail_summing

* class-AB output with Miller compensation and clamp
xout   OP ON OUT VBN VBP VABP VABN BIAS_EN BIAS_ENB OUT_EN OUT_ENB VDD VSS
+      sikrail_output

* Junctions of the input stage's wells at internal nodes, estimated in
* sikrail_input's schematic. Magic's extraction carries no well capacitance,
* so they are placed here on the stage's nets by name, which the extracted
* netlist keeps, and every testbench of the op-amp gets them exactly once.
xcwsp  xinput.sp VSS cparasitic c=224f
xcwg1  xinput.g1 VSS cparasitic c=45f
xcwxp  xinput.xp VSS cparasitic c=20f
xcwsn  xinput.sn VSS cparasitic c=18f

* Junctions of the output stage's wells at OP (MABP) and RP1 (MRP2), from
* its drawing: two wells of 36.5 um2 and 24.2 um of edge on each net, at the
* least reverse bias of the thd bench at tt (OP 2.09 V, RP1 2.33 V), with the
* same NWell junction. OP is a pin of the stage, and ngspice makes a new,
* floating node of a pin's hierarchical name, so its junction sits on OP here.
xcwop  OP        VSS cparasitic c=18f
xcwrp1 xout.rp1  VSS cparasitic c=17f

.ends sikrail_opamp
