volant-conveyor cycle: gain steps and a sleep while awake, with 10 uA drawn from IIN
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer_clock.inc
.param n=15 vr={vdd} idc=-10u

Iin mid iin dc {idc}
* events: PD falls at 0.5 us (n = 15), G steps to 0 at 4 us, PD rises at 7.5 us and falls at
* 9 us, G steps back to 15 at 12.5 us. Every bit of G changes at once, so one pulse on each gain
* source makes both steps (set in the control block). The start is the system bench's, which runs
* through at every corner; from n = 0 the supply ramp stopped at ss_cold ("timestep too small").
Vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 7.5u 0 7.5002u {vdd} 9u {vdd} 9.0002u 0)

* CLK runs from one cycle before each event to five cycles past its READY and rests low in
* between: the sequencer is static after READY. READY comes at the 125th edge after a fall of PD
* and at the 126th after a gain step, which the synchroniser takes one edge longer to see
Xclk1 clk1 clock_burst start=0.487u cycles=130
Xclk2 clk2 clock_burst start=3.987u cycles=131
Xclk3 clk3 clock_burst start=8.987u cycles=130
Xclk4 clk4 clock_burst start=12.487u cycles=131
Bclk clk_src 0 v = v(clk1) + v(clk2) + v(clk3) + v(clk4)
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
tran 1n 16u 0 6n
wrdata cycle.txt i(vload) v(pd) v(ready) v(vdd) v(g3) $qfg_nodes
.endc
.end
