* Drawn core: CCII2 with the feedback network
* X2 has three pins that the level above joins: CCII2's output (X2), its sense input (X2_S) and
* the network's end of R2 and R1 (X2_N), so that a loop probe can go between them
.subckt volant_core VDD VSS VDDO Y2 X1 REF IOUT VR G0 G1 G2 G3 IB2 IB3 PD PDB CLAMP CLAMPB
+ X2 X2_S X2_N
Xccii2 VDD VSS VDDO Y2 X2 X2_S IOUT IB2 PD PDB CLAMP CLAMPB volant_ccii2
Xnet VDD VSS X1 X2_N REF VR G0 G1 G2 G3 IB3 PD PDB CLAMP CLAMPB volant_feedback

* estimated wire load
* X2 runs from CCII2's output pair across the unit array; dropped once the core is extracted
Cw_x2 X2_N VSS 30f
.ends volant_core
