volant-conveyor gain: gain at 100 kHz and bandwidth at every gain code, VR at both ends
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
* VR starts at VDD; the control block sets the gain code and VR's end on the sources
.param n=0 vr={vdd}

Iin mid iin dc 0 ac 1
Vpd pd_src 0 0
Vclk clk_src 0 0
Vclamp clamp_src 0 0
Xbclamp clamp_seq clamp_src vbench 0 sg13g2_buf_1
Xdut vdd 0 vddo iref iin iout vr g0 g1 g2 g3 pd clk clamp_seq clk_gated
+ iin z1 ref ref x2 x2 x2 volant_analog
* KLU: on the extracted core each operating point takes some 1,000 Newton iterations (gmin
* stepping), and KLU factors each about five times faster than the default sparse solver
.options klu

.control
set num_threads=1
set top = xdut
.endc
.include $ROOT/benches/qfg_nodes.inc
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* each sweep keeps its own operating point as a plot, so that every code's point is solved once
option keepopinfo
* the 32 cases are set on the sources, with no reset and re-parse between them: the supply's
* level from VR's source, VR's low end 0 V
let vdd_level = @vvr[dc]
let vr_low = 0
let top = 1
while top >= 0
  let code = 0
  while code < 16
    alter vg0 dc = vdd_level * (code - 2 * floor(code / 2))
    alter vg1 dc = vdd_level * (floor(code / 2) - 2 * floor(code / 4))
    alter vg2 dc = vdd_level * (floor(code / 4) - 2 * floor(code / 8))
    alter vg3 dc = vdd_level * floor(code / 8)
    alter vvr dc = top * vdd_level + (1 - top) * vr_low
    ac dec 20 10k 500meg
    wrdata gain_{$&top}_{$&code}.txt i(vload)
    * the sweep's operating point, checked by the post script: the gates and the follower
    setplot previous
    print $qfg_nodes v(z1) v(x2) > gain_op_{$&top}_{$&code}.txt
    destroy all
    let code = code + 1
  end
  let top = top - 1
end
.endc
.end
