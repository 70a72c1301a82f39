# REF buffer's sinks under their V_dsat at ss_cold

Seen: at ss_cold the follower's sink XMNS sat at 113 mV of V_DS against 139 mV of V_dsat, and
with 460 uA sunk into REF the sensing PMOS XM1 at 70 mV against 118 mV (`.op` of the macro).
At that point the buffer's local loop had lost most of its gain: \|Z_REF\| at 15 MHz rose from
12.8 to 17.7 ohm.

Cause: both sinks hung on G, whose copies keep 0.14 V of V_dsat at ss_cold and 0.21 V at
ff_hot, and XM2 at 40 um needed GN at 0.56 V for 460 uA with REF at 0.63 V. Widening XM2 alone
pushed GN at ff_hot idle under XMNB's V_dsat, so the window between the two corners was too
narrow whatever XM2's width.

Fix: a weak-inversion line GL for XMNB and XMNS, XM2 at 100 um, XM1 at 50 um and 25 uA. Every
device of the buffer now keeps at least 22 mV over its V_dsat at tt, ss_cold and ff_hot, idle
and at 460 uA.

Failed tries on the way:

- XMNB on GL at L = 1 um raised \|Z_REF\| at 15 MHz by 4 ohm (18.8 against 14.4 at tt), from
  its output conductance on GN (10 uS more on GN alone gives +3 ohm). L = 2 um fixed it.
- XM1 at 20 uA gave the lowest \|Z_REF\| but only 53 to 58 deg of margin at idle; 25 uA gives
  64 to 72 deg.
- With GN's conductance lower the loop's phase at n = 0 dipped to -187 deg near 30 MHz at
  ss_cold while its gain was still 9. A 0.94 pF XCG only reached -182 deg and raised \|Z_REF\| at
  ff_hot to 33 ohm; the snubber's resistor at 500 ohm instead of 250 brings it to -176 deg.
- With XM2 at 100 um GP's swing under a long tone is more one-sided, and the `hold` bench
  found GP 3.26 mV off its level at tt against 3 mV. XMH at 90 nA instead of 60 nA, with C_bat
  at 0.9 pF so that their corner stays put, brings it to 2.61 mV; 120 nA overshot to -4.15 mV
  at ss_cold.
