volant-conveyor cycle: gain steps and a sleep while awake, with 10 uA drawn from IIN
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
* KLU: at ss_cold the default sparse solver reorders its matrix at nearly every step (the note
* "Whole-circuit transients slow at ss_cold")
.options klu
.param n=15 vr={vdd} idc=-10u

Iin mid iin dc {idc}
* events: PD falls at 0.5 us (n = 15), G steps to 0 at 4 us, PD rises at 7.5 us and falls at
* 9 us, G steps back to 15 at 12.5 us. Every bit of G changes at once, so one pulse on each gain
* source makes both steps (set in the control block). The start is the system bench's, which runs
* through at every corner; from n = 0 the supply ramp stopped at ss_cold ("timestep too small").
Vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 7.5u 0 7.5002u {vdd} 9u {vdd} 9.0002u 0)

* CLK runs 140 cycles after each event, past READY, and rests low in between: the sequencer is
* static after READY, and a gate-level clock would only slow the run
Vclk1 clk1 0 pulse(0 {vdd} 0.507u 0.1n 0.1n 9.9n 20n 140)
Vclk2 clk2 0 pulse(0 {vdd} 4.007u 0.1n 0.1n 9.9n 20n 140)
Vclk3 clk3 0 pulse(0 {vdd} 9.007u 0.1n 0.1n 9.9n 20n 140)
Vclk4 clk4 0 pulse(0 {vdd} 12.507u 0.1n 0.1n 9.9n 20n 140)
Bclk clk_src 0 v = v(clk1) + v(clk2) + v(clk3) + v(clk4)
* no signal: breakpoints 0.2 to 1.6 ns after each rising CLK edge, where the flops switch, as in
* the other whole-circuit benches (the note "Wake-up transient stopped by the simulator")
Vedge1 edge1 0 pulse(0 0 0.5072u 0.2n 0.4n 0.8n 20n 140)
Vedge2 edge2 0 pulse(0 0 4.0072u 0.2n 0.4n 0.8n 20n 140)
Vedge3 edge3 0 pulse(0 0 9.0072u 0.2n 0.4n 0.8n 20n 140)
Vedge4 edge4 0 pulse(0 0 12.5072u 0.2n 0.4n 0.8n 20n 140)
Xdut vdd 0 vddo iref iin iout vr g0 g1 g2 g3 pd clk ready volant
* the supply's level for the gain pulse
Vlevel level 0 {vdd}

.control
set num_threads=1
set top = xdut.xanalog
.endc
.include $ROOT/benches/qfg_nodes.inc
.control
set wr_singlescale
set wr_vecnames
option numdgt=15
alterparam tramp = 0.2u
reset
let vdd_level = @vlevel[dc]
let g_pulse = vector(7)
let g_pulse[0] = vdd_level
let g_pulse[1] = 0
let g_pulse[2] = 4u
let g_pulse[3] = 1n
let g_pulse[4] = 1n
let g_pulse[5] = 8.5u
let g_pulse[6] = 1
alter @vg0[pulse] = g_pulse
alter @vg1[pulse] = g_pulse
alter @vg2[pulse] = g_pulse
alter @vg3[pulse] = g_pulse
save i(vload) v(pd) v(ready) v(vdd) v(g3) $qfg_nodes
tran 1n 16u 0 3n
wrdata cycle.txt i(vload) v(pd) v(ready) v(vdd) v(g3) $qfg_nodes
.endc
.end
