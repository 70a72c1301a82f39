* Drawn core: CCII2 with the feedback network
.subckt volant_core VDD VSS VDDO Y2 X1 REF IOUT VR G0 G1 G2 G3 IB2 IB3 PD PDB CLAMP CLAMPB
Xccii2 VDD VSS VDDO Y2 X2 X2 IOUT IB2 PD PDB CLAMP CLAMPB volant_ccii2
Xnet VDD VSS X1 X2 REF VR G0 G1 G2 G3 IB3 PD PDB CLAMP CLAMPB volant_feedback

* estimated wire load
* X2 runs from CCII2's output pair across the unit array; dropped once the core is extracted
Cw_x2 X2 VSS 30f
.ends volant_core
