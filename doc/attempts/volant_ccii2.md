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
