# CCII2's quasi-floating gate off its bias after a cold wake-up

Seen: once the `system` bench ran through at ss_cold (with the clock buffer, on copies of the
sign-off run folder at reltol 1e-4 and at the default, not kept), CCII2's quasi-floating gate
stood 65 mV above its bias level IB from READY to the end of the run. Its distance fell by only
0.07 mV/us (3 to 12 us), so it stays off for about a millisecond of the receive slot. The limit is 10 mV. The other three gates stayed
within 7 mV, and at tt and ff_hot every gate stays within 5.3 mV.

The gate against IB, at ss_cold: it does not follow IB while CLAMP is high. Over the clamp
interval it runs from 80 mV below IB to 98 mV above, while IB itself swings from -0.13 to 0.34 V
as the conveyors wake. In the 0.12 us before CLAMP falls (about 1 us after PD) it rises
140 mV against IB, and CLAMP leaves it 65 mV high. At tt it follows IB within 0.5 mV over the
last 0.2 us of the clamp interval.

Cause: not analysed yet. The clamp switch (0.3/0.13 um NMOS passing IB) is weakest at ss_cold,
and the battery capacitor's driven plate is still moving when the clamp opens, so the battery
keeps a wrong voltage.

With the odd holding element and the clamp on its own gate (the note "Holding element's gate off
its level after a wake-up"), the distance from READY on fell to 38 to 39 mV in `system` at
ss_cold, and 44 mV in `startup`. During the clamp the gate now stays 15 to 50 mV below IB, and IB
itself falls from 0.33 to 0.03 V about 1 us after PD falls; at the release the gate steps by
about 140 mV, then recovers to 4.6 mV by 12 us. That recovery is slow enough that the output
6 us after PD falls is still 1.2 uA from its later level, so the wake row gets no settling time
at ss_cold. That the clamp draws C_bat's charge from IB's 10 uA, and so pulls IB down, is
inferred from these waveforms, not shown.

Fix: open. Candidates are a clamp onto a stiffer copy of the bias than IB, a clamp switch that
holds the gate against the driven plate at ss_cold, and a clamp interval that ends after CCII2's
loop has settled there.
