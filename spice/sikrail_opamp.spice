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

* Junctions of the wells at internal nodes. Magic's extraction carries no
* well capacitance, so they are placed on the stages' nets by name, which the
* extracted netlists keep. OP is a pin of the output stage, and ngspice makes
* a new, floating node of a pin's hierarchical name, so OP is taken here. A
* testbench that builds the op-amp from its blocks places sikrail_wells on
* its own instances instead, so every testbench of the op-amp gets them once.
* A deck that includes this file must include spice/sikrail_wells.spice too,
* because signoff resolves only a deck's own include lines.
xwells xinput.sp xinput.g1 xinput.xp xinput.sn OP xout.rp1 VSS sikrail_wells

.ends sikrail_opamp
