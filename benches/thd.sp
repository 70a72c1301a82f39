volant-conveyor thd: a long 1 MHz tone at n = 15, 300 uA output peak, then the tone with the mixer DC
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
* transients of the whole macro want the tighter tolerance; KLU, since at ss_cold the default
* solver reorders its matrix at nearly every step (the note "Whole-circuit transients slow at
* ss_cold"): 16 us of this tone at ss_cold took 23 s of CPU against 34 s, with the same THD
.options reltol=1e-4 klu
* 300 uA at the output is 18.75 uA at the input at n = 15; 1.3% more makes up the loop's gain
* at 1 MHz, so the output peak is 300 uA within 1% at every corner (298.3 to 301.6 uA here at
* tt, ss_cold and ff_hot, with the mixer DC too)
.param n=15 vr={vdd} amp=19u idc=0
* the long record: quiescent before the tone, 110 whole periods of tone, 100 us after it;
* the second source cancels the first from its stop
.param tone_on=30u tone_off=140u
Iin mid iin sin({idc} {amp} 1meg {tone_on})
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
* 5 ns steps at most: 13 points a period of the 15th harmonic. This deck with 2 ns steps gave THD
* 0.06 dB lower at tt and ss_cold (0.04 dB at ff_hot), each harmonic to the 15th within 0.5 dB,
* the mixer DC's THD and the gates' figures the same, at 2.7 times the CPU time
save i(vload) i(vddo) $qfg_nodes
* the THD record ends on the tone's last whole period, a breakpoint of the second source
stop when time = 140u
tran 1n 240u 0 5n
wrdata thd.txt i(vload)
resume
delete all
wrdata hold.txt i(vload) i(vddo) $qfg_nodes
* with 10 uA of mixer DC drawn from IIN through the wake-up and 30 whole periods of tone. In a
* 110-period record of this deck at tt, ss_cold and ff_hot, THD over the 4 periods up to the tone's
* 30th microsecond was within 0.02 dB of THD over the 4 up to its 110th, although CCII2's gate was
* still up to 1.8 mV (ff_hot) from its later level: with the mixer DC, THD hardly depends on it
alterparam idc = -10u
alterparam tone_on = 2u
alterparam tone_off = 1
reset
save i(vload)
tran 1n 32u 0 5n
wrdata thd_dc.txt i(vload)
.endc
.end
