volant-conveyor thd: 1 MHz tone at n = 15, 300 uA output peak, without and with the mixer DC
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
* transients of the whole macro want the tighter tolerance
.options reltol=1e-4
* the amplitude is scaled from a first short run so that the output peak is 300 uA
.param n=15 vr={vdd} idc=0 amp=18.75u

Iin mid iin sin({idc} {amp} 1meg 1u)
Vpd pd_src 0 0
Vclk clk_src 0 0
* the clamp opens at 0.3 us, as the sequencer would after a wake
Vclamp clamp_src 0 pwl(0 {vdd} 0.3u {vdd} 0.31u 0)
Xbclamp clamp_seq clamp_src vbench 0 sg13g2_buf_1
Xdut vdd 0 vddo iref iin iout vr g0 g1 g2 g3 pd clk clamp_seq clk_gated
+ iin z1 ref ref x2 x2 x2 volant_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* without and with the mixer DC, each its own record
set dcs = ( 0 -10u )
set records = ( thd.txt thd_dc.txt )
let k = 1
while k <= 2
  alterparam idc = $dcs[$&k]
  alterparam amp = 18.75u
  reset
  * the 2 ns step resolves the 15th harmonic with 33 points a period
  save i(vload) i(vddo)
  tran 1n 3u 0 2n
  if k = 1
    meas tran iq_vddo avg i(vddo) from=0.8u to=1u
    let iq_out_ua = -1e6 * iq_vddo
    echo "iq_out_ua = $&iq_out_ua"
  end
  * the fundamental over the tone's second period scales the amplitude to a 300 uA output peak
  linearize i(vload)
  let ci = i(vload) * cos(2 * pi * 1e6 * time)
  let si = i(vload) * sin(2 * pi * 1e6 * time)
  meas tran ci_avg avg ci from=2u to=3u
  meas tran si_avg avg si from=2u to=3u
  let amp_300 = 18.75e-6 * 150e-6 / sqrt(ci_avg^2 + si_avg^2)
  * the record is the tone's last 4 us after 100 us: each quasi-floating gate takes a step
  * through its battery when the tone starts and recovers it over tens of microseconds
  alterparam amp = $&amp_300
  reset
  save i(vload)
  tran 1n 101u 96.5u 2n
  wrdata $records[$&k] i(vload)
  let k = k + 1
end
.endc
.end
