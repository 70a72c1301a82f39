# CCII2 unstable into 4 kohm

Seen: -62 deg phase margin of CCII2's follower loop with X loaded by 4 kohm and 1 pF (n = 0).

Cause: the output stage's gain into 4 kohm is 16 times that into 250 ohm, and the loop had been
compensated for 250 ohm.

Fix: R_M + C_M from the amplifier output to X (1.6 kohm, 2.2 pF). The loop then crosses near
20 MHz at n = 15, which keeps CCII2's output impedance high above 10 MHz (see bandwidth-ratio).
