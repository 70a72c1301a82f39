volant-conveyor supply: asleep with CLK running, then idle and awake, n = 15, VR at the top
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sequencer_clock.inc
.param n=15 vr={vdd}

Iin mid iin dc 0
* asleep to 2 us with the reference current still forced into IREF, then awake and idle. CLK
* runs from 1.4 us, ahead of the sleep window, to the end, past READY, so that both windows
* take the power of a running clock; before it the macro sleeps with CLK low
Vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
Xclk clk_src clock_burst start=1.407u
Xdut vdd 0 vddo iref iin iout vr g0 g1 g2 g3 pd clk ready volant

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* the supplies ramp up in 0.2 us with PD high, so the run starts from all nodes at 0 V: an
* operating point of the sleeping macro is not always found at ss_cold
alterparam tramp = 0.2u
reset
save i(vdd) i(vddo) v(iref) v(vdd) v(ready)
tran 1n 5u 0 6n
meas tran sleep_vdd avg i(vdd) from=1.5u to=2u
meas tran sleep_vddo avg i(vddo) from=1.5u to=2u
meas tran iref_peak max v(iref) from=0.3u to=2u
meas tran active_vdd avg i(vdd) from=4.6u to=5u
meas tran active_vddo avg i(vddo) from=4.6u to=5u
meas tran ready_high min v(ready) from=4.6u to=5u
* a source's current is negative when it delivers
let sleep_ua = -1e6 * (sleep_vdd + sleep_vddo)
let iref_margin_mv = 1000 * (vecmax(v(vdd)) - iref_peak)
let active_mw = -1e3 * vecmax(v(vdd)) * (active_vdd + active_vddo)
echo "sleep_ua = $&sleep_ua"
echo "iref_margin_mv = $&iref_margin_mv"
echo "active_mw = $&active_mw"
* READY must be high over the active window
let ready_ok = ready_high gt (vecmax(v(vdd)) / 2)
echo "ready_in_window = $&ready_ok"
.endc
.end
