volant-conveyor hold: quasi-floating gates and output quiescent over a long 1 MHz tone at n = 15
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
* 300 uA at the output is 18.75 uA at the input at n = 15; 1.3% more makes up the loop's gain
* at 1 MHz, so the output peak is 300 uA within 1% at every corner
.param n=15 vr={vdd} amp=19u
* tone from 30 us for 200 whole periods; the second source cancels the first from its stop
.param tone_on=30u tone_off=230u
Iin mid iin sin(0 {amp} 1meg {tone_on})
Iinstop mid iin sin(0 {-amp} 1meg {tone_off})
Vpd pd_src 0 0
Vclk clk_src 0 0
* the clamp opens 1.06 us after the start, as the sequencer opens it after a wake
Vclamp clamp_src 0 pwl(0 {vdd} 1.06u {vdd} 1.07u 0)
Xbclamp clamp_seq clamp_src vbench 0 sg13g2_buf_1
Xdut vdd 0 vddo iref iin iout vr g0 g1 g2 g3 pd clk clamp_seq clk_gated
+ iin z1 ref ref x2 x2 x2 volant_analog

.control
set num_threads=1
set top = xdut
.endc
.include $ROOT/benches/qfg_nodes.inc
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vload) i(vddo) $qfg_nodes
* 5 ns steps at most: 200 points a period, ample for the 15th harmonic. The run goes on
* 100 us after the tone, since each gate takes the step of its driven plate's mean there
tran 1n 330u 0 5n
wrdata hold.txt i(vload) i(vddo) $qfg_nodes
.endc
.end
