* volant-conveyor top level
.include volant_core.spice
.include volant_sequencer.spice

.subckt volant VDD VSS VDDO IREF IIN IOUT VR G0 G1 G2 G3 PD CLK READY
Xanalog VDD VSS VDDO IREF IIN IOUT VR G0 G1 G2 G3 PD CLK clamp_seq clk_gated
+ IIN z1 ref ref x2 x2 x2 volant_analog
Xseq clk_gated PD G0 G1 G2 G3 clamp_seq READY VDD VSS volant_sequencer
Cw_clamp_seq clamp_seq VSS 10f
.ends volant

* the macro less its sequencer, for the small-signal benches
* The loops' sense nodes are ports, which every instance joins to their drivers (IIN_S to IIN,
* REF_S to REF, X2_S and X2_N to X2); the loop bench puts its probes between them instead.
.subckt volant_analog VDD VSS VDDO IREF IIN IOUT VR G0 G1 G2 G3 PD CLK CLAMP_SEQ CLK_GATED
+ IIN_S Z1 REF REF_S X2 X2_S X2_N
Xbias VDD VSS IREF pd_h pd_b clamp_h clamp_b REF ib1 ib2 ib3 REF_S volant_bias
Xccii1 VDD VSS REF IIN IIN_S Z1 REF ib1 pd_h pd_b clamp_h clamp_b volant_ccii1
Xcore VDD VSS VDDO Z1 IIN REF IOUT VR G0 G1 G2 G3 ib2 ib3 pd_h pd_b clamp_h clamp_b X2 X2_S X2_N
+ volant_core
Xsleep VDD VSS PD CLK CLAMP_SEQ IIN pd_h pd_b clamp_h clamp_b CLK_GATED volant_powerdown

* estimated wire load
* REF and IIN cross the macro between the bias block, CCII1 and the network
Cw_ref REF VSS 60f
Cw_iin IIN VSS 40f
Cw_z1 Z1 VSS 30f
Cw_ib1 ib1 VSS 20f
Cw_ib2 ib2 VSS 30f
Cw_ib3 ib3 VSS 30f
.ends volant_analog
