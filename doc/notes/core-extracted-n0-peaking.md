# Wider n = 0 bandwidth on the extracted core

Seen: with the extracted core in place of the schematic one (decks of `signoff sim
signoff/volant.toml` with the extracted core substituted, run with ngspice outside sign-off), the `gain` bench gave a bandwidth ratio of 3.62 at tt and 3.39
at ff_hot, against 2.58 at tt on the schematic. The bandwidth at n = 15 moved little (12.70 against
12.99 MHz at tt), but n = 0 went from 33.6 to 46.0 MHz at tt, and its peaking from 5.9 to 7.5 dB
at 20 MHz. The gain error stayed where it was (0.327 dB at tt, 0.493 dB at ff_hot).

Cause: X2_N carries 360 fF of extracted capacitance against the 30 fF estimate, most of it the
units' and coupling devices' own Metal1-to-gate coupling to the gate lines (which sit on VDD when
off, as at n = 0) and to REF. Removing X2_N's extracted capacitors alone gives 37.9 MHz at n = 0;
CCII2's inner nodes (TAIL, TB, FOOT, G and QFG, each 10 to 40 times their estimates) give the rest.

Fix: open. The drawing already gives X2_N a single track between nets that follow it. The outer
loop at n = 0 has to be designed for the extracted load on X2, and the bandwidth ratio, already an
open row, stays open on the extraction.

Later: the sign-off configuration now simulates the extraction in every bench of the macro. With
CCII2's Miller capacitor on a follower of X the `gain` bench gives n = 0 at 23.9 (tt), 20.8
(ss_cold) and 28.6 MHz (ff_hot) on the extraction against 17.1, 15.9 and 20.8 MHz on the
schematic, and a bandwidth ratio of 1.86, 1.81 and 1.90 against 1.52 to 1.57. The row stays open
on the extraction (signoff/pending).

Later still: the merge of the extracted fingers had given the first coupling finger of X2_N the
net's whole Metal1 area and perimeter as its source junction, about 204 um2 and 2,437 um of
junction to REF that the drawing does not have (the core's layout document). With both ends of
each such finger given its own diffusion strip, the local CI run of c509a7e gives n = 0 at 21.4
(tt), 19.4 (ss_cold) and 25.8 MHz (ff_hot), n = 15 at 12.9, 11.5 and 15.0 MHz, and a bandwidth
ratio of 1.661, 1.686 and 1.717 against 1.8: the row is met on the extraction.
