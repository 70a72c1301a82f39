volant-conveyor gain: gain at 100 kHz and bandwidth at every gain code, VR at both ends
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
* top = 1 puts VR at VDD, top = 0 at the low end of its range
.param n=0 top=1 vr_low=0 vr={top*vdd+(1-top)*vr_low}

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
let top = 1
while top >= 0
  let code = 0
  while code < 16
    alterparam n = $&code
    alterparam top = $&top
    reset
    * every operating point is checked by the post script: the gates and the follower
    op
    print $qfg_nodes v(z1) v(x2) > gain_op_{$&top}_{$&code}.txt
    ac dec 20 10k 500meg
    wrdata gain_{$&top}_{$&code}.txt i(vload)
    let code = code + 1
  end
  let top = top - 1
end
.endc
.end
