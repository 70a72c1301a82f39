# Bandwidth falls with gain (open)

Seen: in the first integration at tt, VR at the top, the closed-loop bandwidth fell from 87 MHz at
n = 0 to 27 MHz at n = 15 (ratio 3.2, limit 1.8), and the n = 0 response peaked by 6 dB at 43 MHz.

Cause: CCII1's input impedance is inductive (about 5 uH) and resonates with the source's 1 pF and
X1's own capacitance near 45 to 55 MHz. Above the loop's crossover, input current that r_i no
longer takes passes through R2 into X2, and CCII2 copies it to the output, so at n = 0 the direct
transmission of equation 1 holds the gain near one far beyond the loop's bandwidth. At n = 15 the
(1 + n) r_o term of the loop gain, with CCII2's output impedance high above 10 MHz, lowers the
crossover.

Fix so far: a series R-C damper from X1 to REF (1.46 kohm, 10 pF) caps the impedance at IIN, and
Cc went from 3.5 to 5 pF to pay for the pole the damper adds. The ratio came down to 1.71 at tt
with the first CCII2; with the reworked CCII2 (lower quiescent, slower follower) it is 2.3 to 2.8
over the corners. The attempts are recorded in doc/attempts. The row stays open: the next step is
a faster CCII1 loop (a smaller r_i inductance) within the power budget, or a lower CCII2 r_o.

Later: the cause that remained was CCII2's Miller current in its Z copy (the notes "A larger R2
widens the bandwidth ratio" and "CCII2's Miller current copied to the output"). With the Miller
capacitor on a follower of X the schematic gives 1.52 to 1.57, and the drawn core's extraction
1.81 to 1.90 (signoff/pending).
