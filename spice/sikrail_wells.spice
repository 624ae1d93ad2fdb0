* ============================================================================
* sikrail_wells.spice  -  Well junctions at the op-amp's internal nets
* ============================================================================

.subckt sikrail_wells SP G1 XP SN OP RP1 VSS

* Junctions of the input stage's wells at internal nodes, estimated in
* sikrail_input's schematic
xcwsp  SP  VSS cparasitic c=224f
xcwg1  G1  VSS cparasitic c=45f
xcwxp  XP  VSS cparasitic c=20f
xcwsn  SN  VSS cparasitic c=18f

* Junctions of the output stage's wells at OP (MABP) and RP1 (MRP2), from
* its drawing: two wells of 36.5 um2 and 24.2 um of edge on each net, at the
* least reverse bias of the thd bench at tt (OP 2.09 V, RP1 2.33 V), with the
* same NWell junction.
xcwop  OP  VSS cparasitic c=18f
xcwrp1 RP1 VSS cparasitic c=17f

.ends sikrail_wells
