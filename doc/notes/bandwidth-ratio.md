# Bandwidth falls with gain (open)

Seen: in the macro at tt, VR at the top, the closed-loop bandwidth falls from 87 MHz at n = 0 to
27 MHz at n = 15 (ratio 3.2, limit 1.8). The n = 0 response peaks by 6 dB at 43 MHz.

Cause, as far as analysed: CCII1's input impedance is inductive (about 410 ohm at 13 MHz) and
resonates with the source's 1 pF and X1's own capacitance near 45 to 55 MHz. Above the loop's
crossover, input current that r_i no longer takes passes through R2 into X2, and CCII2 copies it
to the output, so at n = 0 the direct transmission holds the gain near one far beyond the loop's
bandwidth. At n = 15 the (1 + n) r_o term of the loop gain, with CCII2's output impedance high
above 10 MHz, lowers the bandwidth.

Fix: not yet found; attempts are recorded in the design notes of CCII1 and CCII2.
