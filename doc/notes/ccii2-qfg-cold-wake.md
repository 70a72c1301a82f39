# CCII2's quasi-floating gate off its bias after a cold wake-up

Seen: in the `system` bench at ss_cold, CCII2's quasi-floating gate stood 39 mV from its bias
level IB at READY (44 mV in `startup`, limit 10 mV), and the output 6 us after PD fell was still
1.2 uA from its level 6 us later, so the wake row got no settling time. At tt and ff_hot every
gate stayed within 3.5 mV.

Cause, shown on a copy of the `system` run folder at ss_cold with the clamp's current, CCII2's
gate G and its bias nodes saved (0.5 to 8 us): CCII2's error amplifier starts only when its
inputs come up, about 1.0 us into the run (0.5 us after PD falls). G then falls from 1.15 V to
0.72 V in 50 ns, C_bat pushes the gate down, and the clamp (0.3/0.13 um NMOS onto IB) pulls
10 to 13 uA out of IB to follow it. That is all of IB's 10 uA, so IB fell from 0.33 V to -0.02 V,
and with it CCII2's local bias: VBP rose to 0.71 V, which turned the PMOS copies and the tail
off, and the output loop swung to -300 uA before it recovered. While the loop settled, G rose
0.17 V in the last 100 ns before the release, and the weak clamp let the gate ride 94 mV above IB
(4.8 uA through about 20 kohm). The release left it there, and the holding element took the
rest of the record to bring it back.

Fix: the clamp ties the gate to VCL, the output of a unity-gain buffer on IB (a PMOS pair with
an NMOS mirror at the IB diode's own density, 10 uA), and the switch is 1 um wide with a 0.5 um
dummy. IB then carries only gate current and stays within 8 mV of its level from 0.3 us after PD
falls, and the output is within 3 uA of its final level 0.23 us before the release. In the
scratch run of the buffer's first version (below) the gate stood 2.9 mV from IB at the release,
moved by about 0.1 mV at the release itself, and was 0.3 mV off 8 us into the run. With the
buffer as built, `signoff sim signoff/volant.toml system --corner ss_cold` gives settle_us 0.79
and qfg_ready_error_mv 1.16.

A first buffer with a small mirror (4/1 um, then 4/2 um) stood 2.5 to 2.7 mV above IB at
ss_cold and, in `.op` scratch runs, 3.9 mV at tt and 9.3 mV at ff_hot: its mirror's diode sat
above VBN, so the pair's two drains sat at different V_SD. With the mirror at VBN's density the
offset was under 1 mV at the three corners.
