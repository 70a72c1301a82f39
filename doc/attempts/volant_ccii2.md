# volant_ccii2 attempts

All figures from `signoff sim signoff/volant.toml BENCH --corner ... --samples 0` on the schematic
unless a scratch deck is named (kit corners, the thd bench's own netlist).

| # | change | iq_out_ua tt/ss/ff | thd_db tt/ss/ff | thd_dc_db tt/ss/ff | loop pm_ccii2 / pm_outer tt, ss | kept |
|---|---|---|---|---|---|---|
| 0 | baseline (main) | 38.2 / 28.6 / 47.8 | -49.9 / -50.9 / -39.2 | -44.9 / -44.5 / -46.6 | 57.5/55.1, 52.9/57.5 (ff_hot: .op fails) | - |
| a1 | sinks 110/1 (44 u), IB diode + XMC1 2.5/1 units (24 u), tail from own diode (PMOS copy), PMOS 80/1, C_bat 4 pF, VBNC = short diode + 50 k | 24.0 / 19.4 / 29.0 | -45.9 / -44.3 / -32.1 | -38.5 / -40.0 / -39.2 | not run | no: PMOS 80/1 triode at the 460 uA source peak (V_SD 0.24 V), Z sink peak short at ff_hot |
| b1 | a1 with PMOS 80/0.5, sink and diode units 2.5/0.5 | 24.5 / 18.6 / 31.1 | -47.7 / -46.4 / -36.7 | -44.9 / -44.6 / -45.7 | not run | no: ff_hot G stops at VDD-0.15 V |
| b2 | 66 sink units, diode 39, C_bat 6 pF | 23.7 / 17.8 / 30.6 | -46.9 / -45.6 / -38.3 | -44.8 / -44.7 / -45.7 | not run | no |
| b3 | b2 + EA load 40/0.5 | 23.4 / 17.6 / 29.7 | -47.0 / -45.8 / -43.7 | -44.8 / -44.7 / -45.4 | 18.6/50.7, 10.9/-132.9 | no: unstable at n = 0 (4 k + 1 pF) |
| - | VBNC change alone on the baseline | | | | ss: 52.0/56.8 | (diagnosis: VBNC is not the PM loss) |
| - | b3 variants at ss_cold: R_M 2.9 k / C_M 2.2 p: 20.1; R_M 2.4 k, C_M 3.3 p: 29.6 | | | | | no |
| c0 | 44 sinks, diode 26, C_bat 4 p, EA load 40/0.5: R_M 2.4k/C_M 3.3p 39.3; R_M 3.5k: 23.4; C_M 4.7p: 44.6; R_M 1.9k/C_M 4.7p: 58.0 but outer 44.3; R_M 1.9k/C_M 3.3p: 44.0 | | | | ss only | no |
| c1 | 44 sinks, diode 26, C_bat 4 p, EA load 40/0.5, R_M 2.1 k, C_M 4 pF | 22.7 / 17.3 / 28.7 | -44.5 / -42.4 / -39.5 | -44.5 / -44.5 / -45.2 | 51.7/48.2, 47.7/47.3 (ff_hot .op fails) | no: ff_hot THD |
| c2 | c1 with 66 sinks, diode 40, C_bat 6 p | ff 29.1 | ff -41.8 | | ss 36.3/44.2 | no: PM |
| c3 | 55 sinks, diode 33, C_bat 5 p, VBNC R 42 k | ff 28.1 | ff -40.2 | | ss 40.1/45.4 | no |
| c4 | c1 with EA load 60/0.5 | 22.6 / 17.2 / 28.4 | -44.5 / -42.5 / -42.1 | -44.5 / -44.5 / -45.1 | 50.2/48.2, 46.4/47.4 (ff_hot .op fails) | step |
| c5 | c1 with EA load 80/0.5 | ff 28.2 | ff -43.6 | | ss 45.4/47.4 | no: margin 0.4 deg |
| final | c4 + R_large devices 0.5 um wide (QFG 6.7 -> 1.8 mV at tt) + 200 k bleed on the tail diode (ff_hot .op) | 22.6 / 17.3 / 28.4 | -43.9 / -41.5 / -42.4 | -44.4 / -44.5 / -45.1 | 54.7/48.4, 52.0/48.6, ff_hot 61.2/48.4 | yes |

Final, other benches: ac qfg_ccii2_mv 1.83 / 1.14 / 1.12 mV, bw_mhz 16.2 / 13.5 / 20.7 (base ff_hot 33.5).
loop pm_ccii1 50.8 / 51.6 / 47.2, pm_reference 70.8 / 73.4 / 67.6.

Gain under mismatch (goal 2): the c4 run (tt, 20 samples) was stopped after one sample to stay in
the time box; the final's run was started at the end (see report for what finished). Baseline
(main build, 20 samples): worst 0.515 dB (sample 9, VR low, n = 15); the n = 0 spread (sigma about
0.09 dB) is the X2-Z2 copy, the nominal -0.31 dB at VR low is the outer loop gain. Hand estimate for
the final: sink area x2 -> copy sigma about 0.07 dB, worst of 20 about 0.45 dB: likely still missed.
| final2 | final with the tail diode's source on VSS (sleep leak through FOOT -> TB found in a scratch op: 176 nA -> 69 nA at ff_hot, base 69 nA) | 22.7 / 17.3 / 28.4 | -43.5 / -41.1 / -42.9 | -44.4 / -44.4 / -45.0 | 57.0/47.7, 54.0/48.0; ff_hot .op fails (as the baseline) | yes, handed back |

final2 ac: qfg_ccii2_mv 1.83 / 1.14 / 1.22, bw_mhz 15.8 / 13.3 / 20.0.
supply ff_hot (run on `final`, before the leak fix): sleep_ua 1.23 (whole macro), active_mw 0.93
(at ff_hot; the row is at tt, not run). Gain under mismatch: not run on final2 (time box); the run
on `final` was stopped after the nominal and one sample when the sleep leak was found.

## Holding QFG with an odd element

Scratch deck of the element alone: its bias diode fed 10 uA, QFG driven through 4 pF from a
1 MHz sine of 0.2 V amplitude (0.39 V peak to peak on QFG), and QFG's mean against IB read after
400 us (ngspice, kit corners). The first circuit's stack of eight PMOS gave -74 mV at tt, -88 mV
at ss_cold and -73 mV at ff_hot there.

| # | element | QFG mean, tt | kept |
|---|---|---|---|
| h1 | the eight-PMOS stack split in two halves with their gates on an NMOS follower from the middle node, wells on the middle node | -25 mV | no: each half is a rectifier of its own, and the middle node, driven by parasitics at 1 MHz, does not sit at the mean |
| h2 | h1 with equal capacitors from the middle node to both ends | -35 mV | no: the follower's gate on the middle node loads it nonlinearly |
| h3 | one PMOS across, gate and well on a separate mean node HM (capacitors plus two weak halves), gate from an NMOS follower on HM | -3.5 mV | no |
| h4 | h3, the follower's gate on a filtered copy of HM, the gate AC-coupled to HM and tied to the follower through 1 Gohm | -1.3 mV (ff_hot -0.8) | step |
| h5 | h4 with a 4 times stronger follower sink (XMH 3e-7 S) | -5.9 mV; 200 fF/500 fF for the divider and gate capacitors: -2.3 mV | yes |
| h6 | h5 with XMH 20 um wide and a 16 um sink (8e-7 S) | -4.2 mV | no: in `hold` the held level was -3.7 mV at ff_hot |
| h7 | h6 with an 8 um sink | held level -2.1 mV at ff_hot in `hold` | no: the `thd` bench gave -39.85 dB at ff_hot (-40.8 dB before), since XMH's peak current distorts the coupling |

The weaker sink of h4 left the gate's recovery at 190 us in the macro, so the quiescent was still
1.6 uA high (tt) and 2.0 uA (ss_cold) 60 us after the tone; h5 recovers in about 30 us.

## Bandwidth ratio (CCII2's compensation)

The row asks for the highest over the lowest bandwidth of the 16 codes, VR at the top, at most
1.8. Before these attempts it stood at 2.501 (tt), 2.627 (ss_cold) and 2.28 (ff_hot), with n = 0
near 32 MHz and n = 15 near 13 MHz at tt. Two attempts on it are recorded already, in CCII1's
attempts (the damper and its Cc) and in the feedback network's block document (R2 and Cc).

"scratch" marks a copy of the sign-off deck with only codes 0, 1, 2, 3 and 15 (or the loop
bench's probes named), run with ngspice outside sign-off and not kept; the other figures are from
`signoff sim signoff/volant.toml BENCH --corner C --samples 0`.

First the cause, from a copy of the gain deck at tt with 0 V sources in the drains of X's four
devices, in C_M's lead and between X2 and the network. The X-to-Z copy holds within 1 to 2 %
to 30 MHz. The output exceeds the network's current by the current of C_M alone (the drains
and the rest carry about 1 %): at n = 0 and 10 MHz C_M carries 0.88 of the input against 0.85 in
the network. G swings -0.35 times X at n = 0 and -5.3 times at n = 15, so C_M acts on X as about
5.5 pF at n = 0 and 25 pF at n = 15. Only the part in X's swing scales as 1 / (1 + n), the zero
at (1 + n) / (2 pi R2 C_X) of the note on R2's zero.

| # | change | bw_ratio tt / ss_cold / ff_hot | n = 15 bandwidth tt / ss / ff (MHz) | kept |
|---|---|---|---|---|
| r1 | scratch: Cc's plate to REF through a 0 V source, its current copied into X2 by an ideal controlled source, gain +1 / +1.4 / -1 / -1.4 | 4.19 / 11.9 / 9.07 / 9.34 (tt) | 12.4 / 12.3 / 13.8 / 14.1 | no: the injected current does not just leave Z, it moves X2 through the follower's output impedance and reshapes the outer loop; n = 0 went to 52 to 146 MHz either way |
| r2 | scratch: C_M driven from an ideal buffer of X (VCVS), R_M 2.1 k kept / with 1 k more / R_M removed and 1 k / 0.3 k | 1.39 / 1.36 / 1.42 / 1.50 (tt) | 10.4 / 9.8 / 11.2 / 12.1 | step: the ratio follows C_M's current; the n = 15 bandwidth falls since C_M's current no longer lifts it |
| r3 | NMOS follower of X at 20 uA drives C_M (4 pF), R_M removed, Cc 4 pF | 1.630 / 1.680 / 1.550 | 14.1 / 12.4 / 17.0 | no: pm_ccii2_deg 30.8 / 32.5 / 31.3, pm_vr_low_deg 20.8 / 21.1 / 22.0 (CCII2 at n = 0) |
| r4 | scratch sweeps of the follower's current, C_M and Cc (table below) | 1.39 to 1.66 | | step |
| r5 | follower at 60 uA nominal, C_M 3.5 pF, Cc 5 pF (unchanged) | 1.611 (tt) | 13.37 | no: pm_vr_low_deg 48.5 (tt), 45.5 (ff_hot), CCII1's own loop at VR low |
| r6 | r5 with CCII1's R_M 6 kohm and C_M 0.9 pF | 1.522 / 1.570 / 1.509 | 13.37 / 11.94 / 15.60 | yes |

r4, scratch (gain codes 0 to 3 and 15; loop probes of CCII2 at n = 0 and of the outer loop at
n = 15). Follower current nominal; PM of CCII2 at n = 0, VR top and VR low; outer PM at n = 15.

| variant | corner | ratio | n = 15 MHz | PM CCII2 n = 0 / VR low | PM outer n = 15 |
|---|---|---|---|---|---|
| 40 uA, C_M 4 p, Cc 4 p | tt | 1.63 | 14.9 | 68.0 / 54.7 | 47.3 |
| 40 uA, C_M 4 p, Cc 4.5 p | tt | 1.63 | 13.4 | 68.0 / 54.8 | 50.5 |
| 40 uA, C_M 3 p, Cc 4 p | tt | 1.50 | 17.0 | 57.9 / 46.7 | 49.2 |
| 40 uA, C_M 2 p, Cc 4 p | tt | 1.39 | 19.6 | 44.1 / 34.8 | 51.9 |
| 40 uA, C_M 3 p, 0.5 pF straight from G to X as well | tt | 1.66 | 16.5 | 45.0 / 34.5 | 45.9 |
| 60 uA, C_M 3 p, Cc 4 p | tt / ss / ff | 1.50 / 1.59 / 1.43 | 17.3 / 15.3 / 20.2 | 60.3 / 51.9, 71.2 / 62.4, 54.3 / 46.7 | 48.2 / 45.0 / 49.1 |
| 60 uA, C_M 3.5 p, Cc 4.5 p | ss / ff | 1.66 / 1.51 | 12.9 / 17.4 | 78.8 / 70.2, 60.6 / 53.0 | 47.1 / 52.2 |
| 80 uA, C_M 3 p, Cc 4.5 p | ss / ff | 1.61 / 1.46 | 14.0 / 18.7 | 67.4 / 59.9, 51.1 / 44.4 | 48.0 / 53.2 |
| 60 uA, C_M 3.5 p, Cc 5 p (r5) | ss / ff | 1.65 / 1.57 | 11.9 / 15.8 | 78.8 / 70.2, 60.7 / 53.0 | 49.9 / 55.5 |
| 40 uA, C_M 3.5 p, Cc 5 p | ss / ff | 1.62 / 1.58 | 11.5 / 15.3 | 73.9 / 58.6, 58.4 / 48.1 | 50.9 / 56.1 |

The follower's 1/gm must stay well under 1/gm1 of CCII2's pair, or the follower's loop flattens at
gm1/gm_F above the G pole and crosses where the higher poles have taken its phase; past 60 uA the
margin fell again, which we take (not shown) to be the larger sink's drain capacitance on XF. A smaller C_M helps the ratio
and the n = 15 bandwidth but costs CCII2's margin at n = 0 with VR low. A capacitor straight from
G to X, without a resistor, brings back a right-half-plane zero.

r6 in the other benches (schematic, --samples 0), tt / ss_cold / ff_hot: gain_error_db 0.160 /
0.109 / 0.208; ac bw_mhz 13.39 / 11.95 / 15.63, qfg_op_error_mv 1.29 / 0.62 / 3.26; loop outer
53.0 / 49.3 / 54.7, ccii1 58.6 / 59.0 / 55.4, ccii2 69.3 / 80.6 / 62.3, reference 70.6 / 77.1 /
67.7, vr_low 55.7 / 56.3 / 52.3, ccii2_clamp 84.1 / 86.8 / 80.6 deg; thd thd_db -42.47 / -41.74 /
-43.07, iq_out_ua 22.9 / 17.8 / 28.0; supply active_mw 0.788 (tt), sleep_ua 1.21 (ff_hot). The
drawn core (`make layout`, `signoff run signoff/volant_core.toml`) ends SIGNOFF PASS at 87,599 um2.
`system` at tt: settle_us 0.996, ready_us 2.47, tone_error_db 0.143, qfg_ready_error_mv 1.33.
`hold` at ss_cold: thd_db -41.76, quiescent change 0.79 uA, CCII2's gate held 2.29 mV. Not run:
the gain bench's 20 mismatch samples, `hold` at tt and ff_hot, `cycle`, `startup`,
`second_state`, `noise`, and `system` at ss_cold and ff_hot.
## Clamping QFG at a cold wake-up

Scratch copies of the `system` run folder at ss_cold, run to 8 us with the clamp's current and
CCII2's bias nodes saved. CLAMP falls at 1.53 us (PD at 0.5 us).

| # | clamp | gate - IB at release | gate - IB at 8 us | output at 1.6 / 8 us | kept |
|---|---|---|---|---|---|
| 0 | 0.3/0.13 um NMOS onto IB (the circuit before) | +85 mV | +11 mV | -163.0 / -162.0 uA | no: IB collapses at 1.0 us |
| k1 | onto a buffer (PMOS pair 8/0.5, mirror 4/1, 20 uA tail), switch 0.3 um | +4.4 mV | +0.7 mV | -160.10 / -160.43 | no |
| k2 | k1 with a 1 um switch and 0.5 um dummy | +3.0 mV | +0.3 mV | -160.09 / -160.43 | step |
| k3 | k2 with the pair 8/1 and the mirror 4/2 | buffer +2.7 mV | +0.3 mV | -160.09 / -160.43 | no: offset |
| k4 | k3 with the pair 16/2 | buffer +2.5 mV | +0.3 mV | -160.09 / -160.43 | no: offset |
| k5 | k4 with the mirror at VBN's density (13 units of 2.5/0.5 each), 10 uA tail | buffer -0.8 mV (`.op` scratch) | | | yes |

The offset of k3 in `.op` scratch runs of the `thd` netlist was 3.9 mV at tt and 9.3 mV at
ff_hot, where VBN is lowest and the small mirror's diode furthest above it.

## CCII2's ratios at equal V_DS

Scratch `.op` of the `thd` bench's netlist (read 0.8 to 1 us into the run, no tone); the tail
current and the output branch's quiescent (VDDO) at ss_cold / tt / ff_hot.

| # | change | tail uA | VDDO uA | kept |
|---|---|---|---|---|
| 0 | the circuit before | 137 / 221 / 319 | 17.8 / 22.9 / 28.0 | - |
| r1 | replica of one input device (2.5/0.5, gate on Y) over the tail diode, 10 units, source on FOOT; bleed resistor removed | 190 / 240 / 328 | 17.7 / 22.8 / 28.0 | no: the replica's drain is TB, which at ff_hot sits 0.16 V under the tail's V_DS, so the replica runs in triode |
| r2 | r1 with XMC1 cascoded at VBN (gate from a unit over a diode at VBN's density), XMC1 on VSS, PMOS copies 4 times wider; buffer of k3 | ss_cold `.op` failed / 278 / 339 | - / 26.2 / 33.7 | no: the buffer's offset raised the sinks |
| r3 | r2 with the buffer of k5 | 259 / 278 / 340 | 19.6 / 23.9 / 28.3 | no: ff_hot tail unchanged; XMC1's drain still 27 to 60 mV off VBN |
| r4 | r3 with the tail diode's gate from an NMOS follower on the replica's drain | transient never starts / 261 / 295 | - / 23.7 / 28.0 | no: at ss_cold the tail stayed off and G near VDD (scratch wake-up run) |

None of these was kept; the reasons are in the note on CCII2's bias diodes and their copies' V_DS.
