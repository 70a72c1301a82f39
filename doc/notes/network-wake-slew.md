# V_G slow to settle at wake-up

Seen: V_G 7 to 12 % off its final value 0.8 us after PD falls.

Cause: 7.5 uA had to charge the 12 pF of the gate node through the clamp.

Fix: while CLAMP is high, a 4x copy of the replica and its sink joins V_G. V_G is within 1 % by
0.3 to 0.5 us.
