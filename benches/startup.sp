volant-conveyor startup: supplies from 0 V with PD high, then PD falls, n = 15, 10 uA drawn from IIN
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer_clock.inc
.param n=15 vr={vdd} idc=-10u

Iin mid iin dc {idc}
* supplies ramp over 2 us; PD, driven from the bench supply, is high throughout and falls at
* 3 us. CLK runs from one cycle before PD falls to five cycles past READY, then rests low, as in
* the system bench
Vpd pd_src 0 pwl(0 0 2u {vdd} 3u {vdd} 3.0002u 0)
Xclk clk_src clock_burst start=2.987u cycles=130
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
alterparam tramp = 2u
reset
save i(vload) v(pd) v(ready) v(vdd) $qfg_nodes
tran 1n 12u 0 6n
wrdata startup.txt i(vload) v(pd) v(ready) v(vdd) $qfg_nodes
.endc
.end
