# CCII2's Miller current copied to the output

Seen: the bandwidth ratio stood at 2.3 to 2.6 over the corners, with n = 0 near 32 MHz against
13 MHz at n = 15 (tt). Splitting the gain deck at X2 showed the output exceeding the network's
current by 1.2 at 5 MHz and 1.7 at 10 MHz at n = 0.

Cause: Z copies every current of X's devices, and X's devices also drove CCII2's Miller capacitor
(4 pF from G to X through R_M). That current was as large as the network's at n = 0 and 10 MHz,
and its part in X's swing is the same at every gain, so it adds a zero at (1 + n) / (2 pi R2 C_X)
to the output, near 9 MHz at n = 0. The drains on X carry about 1 % of it.

Fix: C_M returns to the source of an NMOS follower of X, whose 1/gm replaces R_M. The first
follower (20 uA, 1/gm near 1.8 kohm) left CCII2's loop at n = 0 with 31 deg (21 deg at VR low),
since its loop then flattens at gm1/gm_F above the G pole. At 60 uA nominal, C_M 3.5 pF, and
CCII1's R_M and C_M raised to 6 kohm and 0.9 pF, the ratio is 1.52 / 1.57 / 1.51 (tt / ss_cold /
ff_hot) with every loop at 49 deg or more.
