# volant_ccii1: attempts on the bandwidth ratio

"scratch" marks a figure from a scratch deck that is not kept: the gain bench's netlist at the
kit's corner files, closed loop at codes 0, 1 and 15 with VR at the top (the ratio's extremes were
n = 0 and n = 15 in every run looked at), read for the peak, the -3 dB point, |Z| at IIN and the
return ratio from the loop bench's data. The other figures are from
`signoff sim signoff/volant.toml BENCH --corner C --samples 0` in a copy of the repository.

## Estimate first (what sets each bandwidth)

- Outer loop (equation 3 of the reference paper, Section II): T = Z_T / R_eff,
  R_eff = r_i + (1+n) r_o + R2 + n r_i r_o / R2, Z_T = RT / (1 + s RT Cc).
  Crossover f_c ~ 1 / (2 pi R_eff Cc). R2 = 2.9 k, r_i ~ 0.1-0.4 k, r_o (CCII2) ~ 0.1-0.15 k:
  R_eff(0) ~ 3.3 k, R_eff(15) ~ 5-6 k, so f_c0 / f_c15 ~ 1.4-1.8 from CCII2's r_o alone.
  Measured (loop bench data, tt, Cc 3.5 p): f_c0 = 17.8 MHz (PM 73), f_c15 = 12.6 MHz (PM 53).
- n = 15 closed loop: complex pole pair (PM 53 deg), so BW15 ~ 2 f_c15 = 27 MHz.
- n = 0 closed loop: G = (T + G_o) / (1 + T) (equation 1). Where T < 1, G -> G_o ~ Z_X1 / (Z_X1 + R2),
  Z_X1 = the impedance at IIN: r_i = R + sL with L = C_G / (gm1 gm_out) ~ 5 uH, in parallel with
  1 pF (source) + ~1.5 pF (CCII1's X), resonant at 45-55 MHz, |Z_X1| up to 3.5 k (measured, tt).
  With the outer loop's integrator around it, Z_X1 even has a negative real part in band
  (phase 120-140 deg at 5-13 MHz). So BW0 = 87 MHz is set by G_o, not by T.
- Need: BW0 <= 1.8 BW15. Without G_o, BW0 ~ f_c0 ~ 18 MHz, well inside; so |G_o| must stay
  below ~0.3-0.5 from ~1.5 BW15 up, i.e. |Z_X1| <~ 1.2 k over 25-100 MHz.
- A damper R_D + C_D on X to REF does that, but it splits the feedback current between r_i and
  R_D: a pole at R_D / (2 pi L) ~ 46 MHz (1.46 k, 5 uH) in the outer loop, ~15 deg at 12 MHz.
  Hence Cc up (5 pF) to move the outer crossover down; T(100 kHz, n = 15) stays ~60 (35.5 dB).
- T(100 kHz) ~ 1 / (2 pi 100 kHz Cc R_eff) once RT Cc is below 100 kHz: RT does not help it,
  so Cc cannot go much above 5 pF without losing the "loop gain > 60" rule.

## Attempts (tt unless named)

| # | change | n=0 peak / BW | n=15 peak / BW | ratio | kept |
|---|---|---|---|---|---|
| 0 | baseline (sign-off gain tt) | +6.1 dB / 87.2 | +0.5 / 27.1 | 3.21 | - |
| 1 | ideal R-C on X: 500/5p, 1k/5p, 1.5k/5p, 1k/10p, 2k/3p (scratch) | +7.5..+19 dB / 41-54 | +2.9..+14 dB | 1.5-1.9 | no: resonance of L with C_D, split pole |
| 2 | tail 40 -> 80 / 60 uA (scratch) | op fails (80); 90.7 MHz (60) | op fails at n=15 | - | no |
| 3 | EA pair 160 -> 80 um (scratch) | +4.6 / 109 | +0.6 / 25.4 | 4.3 | no: faster CCII1 moves the resonance up |
| 4 | C_M 0.9 -> 0.5 p (scratch) | +9.8 / 83.5 | +0.4 / 25.5 | 3.3 | no |
| 5 | Cc 5 p / Cc 2.5 p, no damper (scratch) | +1.0 / 99.5 ; +13 / 87 | 0 / 15.6 ; +2.8 / 37.9 | 6.4 ; 2.3 | no |
| 6 | ideal 1k/20p, 2k/20p, Cc 3.5 and 5 p (scratch) | +0.65..+5.9 / 29-50 | +0.6..+7.8 / 18-24 | 1.6-2.1 | 2k/20p/5p: ratio 1.99, peaks < 0.7 dB |
| 7 | + output branches 25 -> 35 uA; C_M 0.6 p (scratch) | +0.5..+0.6 / 36-37 | +0.4 / 18 | 1.99-2.11 | no |
| 8 | lead zero (R in series with Cc, 1k, 2k) with damper (scratch) | shelf, BW0 160-190 MHz | +0.1..+3.5 | 5.9-6.8 | no: T flattens at R_z/R_eff, G0 shelf above -3 dB |
| 9 | ideal large C_D (40-100 p) with 0.4-1.46 k (scratch) | +0.7..+3.4 / 19-31 | +1.2..+9.2 / 14-17 | 1.4-1.8 | no: stolen loop current at 10 MHz peaks n = 15 |
| A | kit damper rppd 2u/11u (1.46 k) + cmim 10 p, Cc 5 p (sign-off gain tt) | +2.0 / 33.9 | +0.44 / 18.8 | 1.798 | step |
| B | A + R_M 4 k, C_M 0.6 p (sign-off gain tt) | +2.6 / 33.8 | +0.07 / 20.4 | 1.657 | no: pm_ccii1 46.8 deg (loop tt) |
| C | A + R_M 5 k, C_M 0.75 p | scratch tt +2.3 / 33.5 | +0.25 / 19.6 | 1.71 (scratch) | see below |

Loop bench (tt): A: outer 56.6, ccii1 61.3; B: outer 58.5, ccii1 46.8; R_M 6 k / C_M 0.6 p: ccii1 52.3;
C (5 k / 0.75 p): outer 57.6, ccii1 54.0; 6 k / 0.75 p: ccii1 57.2, ratio 1.77 (scratch).

C at the corners (sign-off gain --samples 0):
- ss_cold: bw_ratio 1.970 (16.25 / 32.0 MHz), gain_error 0.181 dB: ratio missed.
- ff_hot: the operating point fails for codes 0-8 ("Transient op failed, timestep too small"):
  no figure. Scratch at ff_hot: the same failure appears for variants that change only C_M, R_M and
  Cc (no damper), which do not touch the DC circuit, so the op is numerically fragile; once (ideal
  damper 700/50p, a floating wire-load node left behind) the op converged to a latched state with
  Z1 = 1.15 V and G = +7 dB at n = 0, which says a second DC state exists (see Design failures).

## Final state handed back: C (a copy of the repository/ip/volant_ccii1.spice)

Kit damper rppd w=2u l=11u (1.46 k) + cap_cmim 81.6 um (10 pF) from X to REF; Cc 5 pF
(cap_cmim 57.7 um); R_M 5 k (rppd 1u/18.75u); C_M 0.75 pF (cap_cmim 22.4 um). No transistor
changed: quiescent and sleep leakage are those of the original cell (C_D blocks any DC path on X).

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| bw_ratio (VR top) | 1.709 (19.63 / 33.55 MHz) | 1.970 (16.25 / 32.0) | no value: op fails, codes 0-8 | gain --samples 0 |
| gain_error_db | 0.314 | 0.181 | no value | gain --samples 0 |
| bw_mhz n = 15 | 19.67 | 16.30 | 22.74 | ac |
| pm_outer / pm_ccii1 / pm_ccii2 / pm_ref | 57.6 / 54.0 / 60.0 / 68.8 | 60.3 / 58.4 / 53.5 / 74.0 | see below | loop |
| T(100 kHz), n = 15 (Tian, loop data) | 35.5 dB (60) | 36.3 dB (65) | - | loop |
| n = 0 / n = 1 / n = 15 peak | +2.3 / +0.7 / +0.25 dB | +0.9 / 0 / 0 dB (scratch) | - | gain data |

Not run: gain with the 20 mismatch samples, thd, noise, supply, system, startup; loop and gain at
ff_hot gave no figure (operating point).

## Design failures met

- Damper as a plain C or a low-R R-C on X: peaks of +8 to +19 dB. Cause: X's r_i is an inductance;
  a capacitor on X resonates with it inside the outer loop (the feedback current splits between
  r_i and the shunt). Fix: R_D of 1-2 k in series with a large C_D, and Cc up to keep the outer PM.
- Lead zero in series with Cc: T flattens at R_z / R_eff, so G at n = 0 sits on a shelf above
  -3 dB (BW0 160-190 MHz). Dropped.
- C_M 0.6 p with R_M 4 k: pm_ccii1 46.8 deg at tt. Fix: 0.75 p, 5 k (54 tt, 58 ss_cold).
- Operating point at ff_hot: "Transient op failed" for codes 0-8 in the gain bench with C; in
  scratch the ORIGINAL cell also fails at ff_hot for codes 3 and 4 (same deck as the gain bench), and
  variants that change only capacitors and R_M flip which codes fail. Not fixed in this run. Cause
  suspected (not proven): a second DC state of the outer loop (seen once: Z1 = 1.15 V, n = 0 gain
  +7 dB) makes Newton land badly; a fix needs a start-up aid or a defined Z1 level, partly outside CCII1.
- Original cell, loop bench at ff_hot (`--out build/signoff/lff0`): also no value within 150 s, 18
  "failed" lines in run.log: the ff_hot operating-point failure predates this change.

## Is 1.8 reachable with this topology?

At tt yes (1.71) at the cost of Cc 5 pF (T(100 kHz) down to 60 at n = 15, was 68), a 10 pF + 1.46 k
damper (~7000 um2 of MIM) and a +2.3 dB peak at n = 0 (goal ~1 dB). At ss_cold no (1.97): r_i's
inductance grows (slower EA), so the damper's split pole and the resonance move down. The ratio is
squeezed from both sides: lower R_D lowers BW0 but peaks n = 15 (split pole R_D / 2 pi L); bigger
Cc helps PM but costs T(100 kHz). The lever that relaxes all of it is a smaller L = C_G/(gm1 gm_out)
(about 2x: +40-60 uA in CCII1, over the 80-100 uA budget; the 60-80 uA tail variants also hit the op
failure) and a lower r_o of CCII2 (the (1+n) r_o term sets f_c0/f_c15 ~ 1.4 and the n = 15 PM).
From CCII2 we would need r_o at 10-30 MHz below ~100 ohm, or its follower's PM at n = 15 higher, so
Cc can come back toward 3.5-4 pF with the damper in place.

## Compensation after CCII2's buffered Miller capacitor

CCII2's Miller capacitor now returns to a follower of X2 instead of X2 (the attempts record of
CCII2, bandwidth ratio). X2's impedance above 20 MHz changed with it, and CCII1's own loop, which
sees R2 into X2, lost about 2 deg: `loop` at ff_hot gave pm_ccii1_deg 48.8 and, at VR low, 45.5
(n = 15). Scratch copies of the loop bench at ff_hot (CCII1's probe, n = 0 and 15, VR top and low):

| R_M, C_M | n = 0 / n = 15, VR top | n = 0 / n = 15, VR low | outer, n = 15 |
|---|---|---|---|
| 5 k, 0.75 p (as it was) | 50.1 / 48.8 | 46.2 / 45.5 | 55.4 |
| 6 k, 0.75 p | 52.9 / 51.6 | 49.0 / 48.3 | 55.3 |
| 5 k, 0.9 p | 53.6 / 52.3 | 49.8 / 49.1 | 54.8 |
| 6 k, 0.9 p | 56.8 / 55.4 | 53.0 / 52.3 | 54.7 |

6 kohm (rsil 0.5/434 um) and 0.9 pF (cap_cmim 24.5 um) are kept. The sign-off `loop` then gives
pm_ccii1_deg 58.6 / 59.0 / 55.4 and pm_vr_low_deg 55.7 / 56.3 / 52.3 (tt / ss_cold / ff_hot), and
the slower CCII1 also trims the bandwidth at n = 1 to 3, where the ratio's top now sits: bw_ratio
1.611 to 1.522 at tt. Cc stays 5 pF.
