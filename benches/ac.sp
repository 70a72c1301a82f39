volant-conveyor ac: closed-loop bandwidth at n = 15, VR at the top
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
.param n=15 vr={vdd}

Iin mid iin dc 0 ac 1
Vpd pd_src 0 0
Vclk clk_src 0 0
Vclamp clamp_src 0 0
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
option numdgt=7
* the gates and the follower at the operating point, checked by the post script
op
print $qfg_nodes v(z1) v(x2) > ac_op.txt
ac dec 40 10k 1g
wrdata ac.txt i(vload)
.endc
.end
