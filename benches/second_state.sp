volant-conveyor second_state: the outer loop started with Z1 at the supply, then the wake-up clamp, n = 15
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
.param n=15 vr={vdd}

* 10 uA of mixer DC, as in the wake-up case
Iin mid iin dc -10u
Vpd pd_src 0 0
Vclk clk_src 0 0
* the clamp holds for the sequencer's 50 cycles after the wake and opens at 1.06 us
Vclamp clamp_src 0 pwl(0 {vdd} 1.06u {vdd} 1.0602u 0)
Xbclamp clamp_seq clamp_src vbench 0 sg13g2_buf_1
Xdut vdd 0 vddo iref iin iout vr g0 g1 g2 g3 pd clk clamp_seq clk_gated
+ iin z1 ref ref x2 x2 x2 volant_analog

* the second DC state of the outer loop, seen once in an operating point: Z1 near the supply
.ic v(z1)={vdd}

.control
set num_threads=1
save v(z1) v(x2) v(vdd) i(vload)
tran 1n 4u 0 3n
meas tran z1_start find v(z1) at=2n
meas tran z1_end avg v(z1) from=3.5u to=4u
meas tran x2_end avg v(x2) from=3.5u to=4u
meas tran iout_end avg i(vload) from=3.5u to=4u
* a run that did not start in the high state shows nothing, so it gives no figure
let started_high = z1_start gt (0.9 * vecmax(v(vdd)))
let z1_gap_mv = 1000 * abs(z1_end - x2_end)
let iout_end_ua = 1e6 * iout_end
echo "iout_end_ua = $&iout_end_ua"
if started_high
  echo "z1_gap_mv = $&z1_gap_mv"
else
  echo "second_state: Z1 started at $&z1_start V, not near the supply"
end
.endc
.end
