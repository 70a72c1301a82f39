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

Fix: open. Candidates are a clamp switch that holds the gate against the driven plate at ss_cold
and a clamp interval that ends after CCII2's loop has settled there.
