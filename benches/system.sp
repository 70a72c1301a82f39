volant-conveyor system: wake-up by the sequencer with 10 uA drawn from IIN, then a 1 MHz tone, n = 15
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer_clock.inc
* 300 uA at the output is 18.75 uA at the input; the tone starts once the active point is taken
.param n=15 vr={vdd} idc=-10u amp=18.75u

Iin mid iin sin({idc} {amp} 1meg 12.5u)
* PD falls at 0.5 us. CLK runs only while the sequencer counts: from one cycle before PD falls
* to five cycles past READY, which comes at the 125th edge (2.467 us after PD falls at every
* corner), then it rests low. The sequencer is static after READY, and each cycle of the
* gate-level clock costs the run about 80 time points
Vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
Xclk clk_src clock_burst start=0.487u cycles=130
Xdut vdd 0 vddo iref iin iout vr g0 g1 g2 g3 pd clk ready volant

.control
set num_threads=1
set top = xdut.xanalog
.endc
.include $ROOT/benches/qfg_nodes.inc
.control
set wr_singlescale
set wr_vecnames
* every digit of a double, so that the shortest steps at a clock edge keep their own time
option numdgt=15
* the supplies ramp up in 0.2 us with PD high, so the run starts from all nodes at 0 V: an
* operating point of the sleeping macro is not always found at ss_cold, nor one of the
* awake macro, which is why the active point comes from the run's own later part
alterparam tramp = 0.2u
reset
save i(vload) v(pd) v(ready) v(vdd) $qfg_nodes
* steps of 6 ns at most where the clock rests: the tone's spectrum needs 8.3 ns at most
tran 1n 17.5u 0 6n
wrdata system.txt i(vload) v(pd) v(ready) v(vdd) $qfg_nodes
.endc
.end
