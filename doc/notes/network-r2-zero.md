# A larger R2 widens the bandwidth ratio

Seen: doubling R2 with Cc halved, as the revised plan proposes, raised the bandwidth ratio at tt
from 2.59 to 2.79 (units at twice the length) and 3.19 (units at half the width, Cc 3.5 pF). The
response at n = 0 peaked by 11.8 and 6.8 dB instead of 5.8 dB (`gain` bench, VR top).

Cause: CCII2's Z output copies the whole current of its X-side devices, and part of that current
charges CCII2's own capacitance on X2 (its 4 pF Miller capacitor from the amplifier's output to
X, and the output drains) instead of flowing into the network. In band X2 swings by R2 times the
input current at every gain, so the output gets an extra s C_X R2 i_in, a zero at
(1 + n) / (2 pi R2 C_X). With a copy of the gain deck split by 0 V sources, the output over the network's
current at n = 0 rose to 1.18 at 5 MHz and 1.62 at 10 MHz, a zero near 8 MHz, so C_X is about
7 pF. The network's own capacitance gives a zero near 60 MHz. At n = 15 the same current is
sixteen times smaller against the signal. A larger R2 moves the n = 0 zero down, which outweighs
the smaller weight of 16 r_o in equation 3 of the reference paper (Section II). Every pF added on
X2 moved the n = 0 bandwidth the same way (33.5, 37.1 and 44.5 MHz with 0, 0.5 and 1 pF).

Fix: none in the network. R2 stays near 2.8 kohm. A smaller R2 (2/3 and 1/2 of it) brought the
ratio only to 2.42 and 2.35, with the n = 15 response peaking by 3.3 to 4.6 dB. The ratio needs the
X-side capacitive current kept out of CCII2's Z copy, or far less capacitance on X2 (open, in
CCII2).

Later: the Miller capacitor now returns to a source follower of X (the note "CCII2's Z output
copied its Miller current"), which takes its current off X2. The ratio is 1.52 to 1.57 on the
schematic and 1.81 to 1.90 on the drawn core's extraction.
