* Sleep and clamp drivers, input parking and the sequencer's clock gate
.subckt volant_powerdown VDD VSS PD CLK CLAMP_SEQ IIN PD_H PD_B CLAMP_H CLAMP_B CLK_GATED

* PD drivers
* long channels keep the off device's leakage small in sleep; loads are switch gates, about 60 fF
XMpd1n pd_n PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMpd1p pd_n PD VDD VDD sg13_lv_pmos w=1u l=0.5u
XMpd2n PD_H pd_n VSS VSS sg13_lv_nmos w=1u l=0.3u
XMpd2p PD_H pd_n VDD VDD sg13_lv_pmos w=2u l=0.3u
XMpd3n PD_B PD_H VSS VSS sg13_lv_nmos w=1u l=0.3u
XMpd3p PD_B PD_H VDD VDD sg13_lv_pmos w=2u l=0.3u

* CLAMP drivers
XMcl1n clamp_n CLAMP_SEQ VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMcl1p clamp_n CLAMP_SEQ VDD VDD sg13_lv_pmos w=1u l=0.5u
XMcl2n CLAMP_H clamp_n VSS VSS sg13_lv_nmos w=1u l=0.3u
XMcl2p CLAMP_H clamp_n VDD VDD sg13_lv_pmos w=2u l=0.3u
XMcl3n CLAMP_B CLAMP_H VSS VSS sg13_lv_nmos w=1u l=0.3u
XMcl3p CLAMP_B CLAMP_H VDD VDD sg13_lv_pmos w=2u l=0.3u

* IIN parking
* 3 kohm on, 66 mV at 20 uA of mixer DC; W/L of 1 keeps the off leakage into the virtual ground
* near 10 nA at the fast, hot corner
XMpark IIN PD_H VSS VSS sg13_lv_nmos w=1u l=1u

* clock gate ahead of every flop: CLK_GATED = CLK and not PD
XUclk clk_gate PD CLK VDD VSS sg13g2_nor2b_1
* the gate alone rises the 23 flop clocks in 1.4 ns (10 to 90%) at the slow, cold corner; the
* buffer drives the clock net, about 80 fF with its wire, in 0.24 ns
XUclkbuf CLK_GATED clk_gate VDD VSS sg13g2_buf_4

* estimated wire load
Cw_pd_n pd_n VSS 2f
Cw_clamp_n clamp_n VSS 2f
Cw_pd_h PD_H VSS 40f
Cw_pd_b PD_B VSS 40f
Cw_clamp_h CLAMP_H VSS 40f
Cw_clamp_b CLAMP_B VSS 40f
Cw_clk_gate clk_gate VSS 2f
* the clock net runs past every flop of the sequencer
Cw_clk_gated CLK_GATED VSS 20f
.ends volant_powerdown
