# CCII1: input resonance sets the n = 0 bandwidth

Failure: bandwidth_ratio 3.2 (gain bench, tt): n = 0 reached 87 MHz with +6 dB at 43 MHz, n = 15 27 MHz.
Cause: r_i of CCII1 is an inductance (~5 uH, C_G / (gm1 gm_out)); with the 1 pF source and X's own
capacitance it resonates at 45-55 MHz, |Z| at IIN reaches 3.5 kohm, and the input current goes
through R2 into X2 (direct transmission, equation 1 of the reference paper), which CCII2 copies out.
Fix: R_D 1.46 kohm + C_D 10 pF from X to REF caps |Z| near 1.2 kohm; Cc 3.5 -> 5 pF pays for the
pole R_D / (2 pi L) it adds to the outer loop; C_M 0.75 pF, R_M 5 kohm. Ratio 1.71 at tt, 1.97 at
ss_cold (still missed there); n = 0 peaks +2.3 dB at tt.
