# volant_bias

The bias block turns the 10 uA reference pushed into IREF into three 10 uA currents sourced into the clients' IB pins, and it makes REF, the macro's signal ground at 0.55 VDD, with a buffer that sinks the feedback network's DC and holds a low impedance up to 15 MHz. PD puts all of it to sleep.

## How it works

**Current bias.** IREF feeds a self-biased NMOS cascode: the reference current crosses a 13 kohm rhigh (XRN) between the cascode gate (the IREF pin) and the mirror gate G, so the bottom device XMN1 keeps about 0.2 V of Vds without a second bias branch. XMN3/XMN4 copy the current into a PMOS reference built the same way (XRP between VBP and VBPC), and three identical PMOS cascodes XMP11..XMP32 source IB1..IB3. The PMOS mirror devices work in weak inversion, so each output stays in saturation to about VDD - 0.2 V. NMOS copies of G bias the REF buffer's amplifier and its source diode. A fourth PMOS copy (XMP41/XMP42, 5 uA) feeds a wide, long NMOS diode XMNL whose gate line GL runs in weak inversion, so the buffer's two sinks that sit on low nodes (XMNB on GN, XMNS on VG1) keep 0.10 V of V_dsat at ss_cold and 0.15 V at ff_hot, against 0.14 and 0.21 V on G.

**REF divider.** Twenty equal rhigh units (14.9 kohm each at tt) give 11/20 of VDD on VDIV, about 4 uA, with a PMOS switch at the top that opens in sleep and 0.9 pF on VDIV. Equal units keep the ratio independent of the resistor corner.

**REF buffer.** The buffer sinks the DC that R1 delivers (n times the mixer DC) through a driven NMOS, and sources AC through a PMOS on a quasi-floating gate, as the architecture requires. Its core is a flipped voltage follower:

- XM1, a PMOS with its source and well on REF and its gate on VG1, carries a fixed ~25 uA set by XMNB at its drain GN. Any change of REF turns into a large swing on GN.
- GN drives the sink XM2 directly, and through C_bat (XCB, 0.9 pF) the gate GP of the source XMP. GP takes its DC from VBPQ through one PMOS (XMH) whose gate and well sit at the mean of GP and VBPQ, described below, and XMP is 7 times the bias diode XMPQ (one of XMP's fingers at 12.5 uA), so its quiescent current (~90 uA) covers XM1 and leaves ~60 uA in XM2.
- This local loop has a single high-impedance node (GN), so it crosses near 80 to 100 MHz. The 250 ohm (rsil) + 10 pF snubber on REF (XRS, XCS) gives the REF node a real part above ~65 MHz, so the loop keeps its margin when R1 is off (n = 0) and REF sees only capacitance.
- A five-transistor NMOS error amplifier compares REF with VDIV and sets VG1 through a 3 uA NMOS follower. VG1 sits between 0.13 V (ss_cold, 460 uA sunk) and 0.39 V (ff_hot), which no NMOS-input amplifier output can reach directly at REF's common mode. Its compensation is 0.6 pF in series with ~80 kohm (XCE, XRZ). Below ~3 MHz it is a slow integrator that fixes REF's DC level; above that the resistor gives a flat gain in phase with XM1, which roughly halves REF's impedance at 15 MHz. XCG (0.5 pF) on VG1 keeps XM1's gate still at the local loop's crossover.

**Holding GP.** XMH (0.3/2 um) connects GP to VBPQ with its N-well on HM, the mean of its two ends, and its gate on HG = HM - V_SG(XMHD). HM is set at the signal by two equal cap_cmim (XCH2 is trimmed smaller for the wire load and the buffer's input, at tt) and at DC by two weak copies of XMH. A five-transistor unity buffer copies HM to HN, and XMHD, a PMOS diode 77 times XMH's W/L with its well on its source, carries a fixed 90 nA from HN to HG. XMH therefore runs at a fixed current density, and its conductance (1.4e-7 to 2.4e-7 S) moves little with the corner. Its current is odd in GP - VBPQ, so a signal on GP does not move GP's mean. The buffer takes 1 uA from the G line. The four weak PMOS with gates on VSS that held GP before rectified the signal (the note on the holding element's rectification).

**Sleep.** PD = 1 shunts IREF to VSS through XMSH (the pin sits at ~3 mV with 10 uA forced in, and nothing on IREF connects to VDD), pulls G, GL, VG1, GN and REF to VSS, and pulls VBP, VBPC, VBPQ and the amplifier's load gate to VDD. The divider and the follower have PMOS switches on PD in their supply paths. The amplifier output E is pulled to VDD rather than VSS: pulled low, the input pair became a leaking NMOS between the pulled-up load and E (50 nA at ff_hot). CLAMP = 1 ties GP to VBPQ through a 2 um CMOS switch with half-size dummies. Both halves are needed, because at ss_cold VBPQ sits mid-supply (0.52 V).

## Sizes

Reasons that do not fit beside the device:

| Device | Size | Reason |
|---|---|---|
| XMN2, XMN4 | 10u/0.5u | four times XMN1's W/L, so their lower Vgs adds to the drop on XRN and XMN1 keeps ~0.2 V |
| XRP, XMP1R..XMP31 | rhigh 0.5u x 4u (13 kohm), 20u/1u | a 6 um resistor with 10u/1u mirror devices put VBPC at 0.30 V at ss_cold and XMN4 into triode (-3.6 % on IB) |
| XM1 | 50u/0.3u, ng=10, 25 uA | L = 0.3 has the lowest PMOS Vsg at ss_cold (0.50 V against 0.55 V at 0.13 and 0.65 V at 1 um); at 25 uA and 50 um its V_dsat is 0.10 V at ss_cold and VG1 stays at 0.13 V or more |
| XM2 | 100u/0.2u, ng=20 | wide enough that GN stays at 0.50 V with 460 uA sunk at ss_cold, 0.13 V under REF; at L = 0.13 the NMOS threshold is higher still |
| XMNB | 50u/2u on GL | L = 2 keeps GN's conductance low: at L = 1 on GL it raised \|Z_REF\| at 15 MHz by 4 ohm |
| XMNL, XMNS | 10u/2u, 6u/2u on GL | 0.25 uA/um, weak inversion; GL's copies keep 0.15 V of V_dsat at ff_hot, where GN idles at 0.20 V |
| XMPQ, XMNQ | 2u/0.13u, 2.6u/1u (12.5 uA) | XMPQ is one finger of XMP, 0.26 um2, so XMP's quiescent spreads 5.7 % per sigma (9.6 % with the first 0.5 um diode) |
| XMP | 14u/0.13u | short, for a small gate and a small C_bat, and its sleep leakage (~50 nA at ff_hot) is the largest item that remains |
| XMSF | 2u/1u | its Vgs keeps E 0.15 V above the pair's tail at ff_hot; a wide follower left the pair in triode and REF 13 mV high |
| XCE, XRZ | 0.6 pF, ~80 kohm | 2 pF gave the same impedance but a slow doublet: REF took 1.3 us to settle within 2 mV at ss_cold |
| XCS | 10 pF (80u x 80u) | the largest device; without it the local loop has no margin at n = 0 |

## Measured figures

All figures are from ngspice runs of the schematic with the estimated wire loads, at the three corners tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, res/cap wcs) and ff_hot (ff, 1.26 V, 85 C, bcs). The decks are block benches: IREF from a 10 uA source with 100 Mohm and 1 pF, each IB into an NMOS diode W = 2u L = 1u, and REF loaded by 1 pF to VSS, 3 pF to a node held by 100 kohm (with 0.3 pF), and R1 = 250 ohm to X2, which carries 5 pF and is driven through 100 ohm. Control pins have 1 ns edges through 1 kohm.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| REF, no load (V) | 0.6630 | 0.6283 | 0.6981 | load steps |
| REF - VDIV (mV) | +4.0 | +2.0 | +6.7 | load steps |
| REF at 150 uA sunk (V) | 0.66316 | 0.62847 | 0.69831 | load steps, 2 us each |
| REF at 450 uA sunk (V) | 0.66335 | 0.62887 | 0.69853 | load steps |
| REF at 300 uA sourced (V) | 0.66262 | 0.62794 | 0.69680 | load steps |
| REF excursion on the steps (mV) | +2.0 / -3.5 | +2.9 / -3.4 | +2.4 / -9.9 | load steps, 20 ns edges, settled within 0.5 mV in 110 ns |
| \|Z_REF\| at 15 MHz, R1 = 250 ohm (ohm) | 13.0 | 11.7 | 18.6 | AC, 1 A into REF |
| \|Z_REF\| at 15 MHz, R1 open (ohm) | 13.1 | 11.8 | 18.8 | AC; rises monotonically from 1 kHz |
| Phase margin, R1 = 250 ohm | 82 deg at 169 MHz | 87 deg at 189 MHz | 79 deg at 142 MHz | Tian probe in GN |
| Phase margin, R1 = 4 kohm (n = 1) | 68 deg | 70 deg | 68 deg | Tian probe |
| Phase margin, R1 open (n = 0) | 66 deg | 67 deg | 66 deg | Tian probe |
| IB1..IB3 into the client diode (uA) | 10.08 | 9.99 | 10.25 | operating point |
| IB over 0.35 V to VDD - 0.35 V (%) | +0.4 to +0.8 | -0.3 to -0.1 | +1.5 to +2.5 | IB1 into a swept source |
| Active supply current, IREF excluded (uA) | 141.7 | 122.4 | 156.8 | load steps, no DC load |
| Sleep current from VDD, 10 uA in IREF (nA) | 2.6 | 0.14 | 103 | sleep, positive into VDD's pin |
| IB within 1 % after PD falls (us) | 0.46 | 0.46 | 0.46 | wake-up, 150 uA sunk |
| REF within 2 mV after PD falls (us) | 0.62 | 0.57 | 0.55 | wake-up, 150 uA sunk |
| GP - VBPQ at release / worst after (mV) | 0.0 / 2.5 | 0.0 / 4.2 | 0.0 / 2.2 | wake-up, 3 us run |

The Tian probe sits in the wire from XM1's drain to GN (the gates of XM2 and C_bat). Every loop of the buffer, the local one and the one through the error amplifier, passes through it, and each run shows a single 0 dB crossing. In the wake-up runs X2 ramps up over 0.4 us with CCII2, so REF sinks 150 uA once awake. A second set with no sink gives IB within 1 % by 0.18 us and REF within 2 mV by 0.74 us at worst, and GP within 5.1 mV of VBPQ.

Two corner crossings were run once as well. At ss, 1.14 V and 85 C the impedance at 15 MHz is 23.4 ohm and the margin 85 deg (68 deg with R1 open). At ff, 1.14 V and -40 C it is 8.0 ohm and 80 deg (65 deg). The wake-up and load-step figures at both crossings stay inside the limits above.

## Known limits

- With R1 open the loop gain's phase dips to -141 to -154 deg near 30 MHz (-160 deg at ff, -40 C) while its magnitude is still above 1. The phase never crosses -180 deg, so the loop is stable, but the error amplifier's flat gain above 3 MHz is what sets this dip. A larger XCG removes it at the cost of impedance at 15 MHz. In the macro (the `loop` bench's REF probe, n = 0) the lowest phase above unit gain is -169, -176 and -166 deg at tt, ss_cold and ff_hot after the headroom repair; a 0.94 pF XCG took ss_cold only from -187 to -182 deg and raised \|Z_REF\| at ff_hot to 33 ohm, so the snubber's resistor was raised instead.
- Z_REF at 15 MHz reaches 23.4 ohm at the ss, 85 C crossing in the block bench, and 24.0 ohm at ff_hot in the macro after the headroom repair, close to the 25 ohm target. The crossings were not rerun after the repair.
- At ff_hot the outputs run 2.5 % high, mostly the NMOS copy (XMN3 against XMN1).
- REF sits 2 to 7 mV above VDIV (systematic offset of the error amplifier and the load on its output).
- The first cut's cutoff PMOS (gate at VDD) passed less than the leakage on GP, and `.op` put GP at 0.94 V instead of VBPQ with the clamp open. The weak PMOS stack now holds GP within 0.6 mV of VBPQ at `.op` at every corner (the `ac` bench's qfg_ref_mv), so no bench needs the clamp closed or an inductor to find the operating point.
- Not run yet: mismatch samples, noise, and the buffer inside the whole macro.

## Repairs after the first circuit

**GP held by an odd element.** The four weak PMOS with gates on VSS that held GP conducted more
for GP above VBPQ than below it (2.1 times at tt, 12.7 at ss_cold and 1.5 at ff_hot for 0.2 V, the
stack alone), so under the 300 uA tone GP crept down. XMH and its buffer (above) replace them. The
element alone gives 1.35, 1.55 and 1.41 for +0.2 V over -0.2 V (static, tt, ss_cold, ff_hot), and
1.10, 1.05 and 1.22 for 2 us pulses. Its small-signal conductance is 1.8e-7, 1.4e-7 and 2.4e-7 S,
so GP settles within about 10 us after a step, but its corner with C_bat (0.6 pF at bcs) reaches about 60 kHz at ff_hot, above the 50 kHz the plan allows. A weaker XMH (XMHD 32 um wide, 1.7e-7 S at ff_hot) held GP 7.2 mV low over the tone at ss_cold in the `hold` bench, since the weak halves' own rectification then counts for more against XMH; the halves would have to shrink with it. That is open. These come
from a scratch deck of the element with its bias diode and the G line fed from ideal sources.
In the long-tone bench of that time, `hold` (200 us tone, 300 uA, n = 15; its rows are now taken from the `thd` bench's 110 us tone)
GP's mean over the last 20 periods of the tone stood -13.7 mV (tt), -39.6 mV (ss_cold) and -6.5 mV (ff_hot) off its
level before the tone, and now stands +1.9 mV, +0.4 mV and -1.1 mV (ff_hot). The specification's
large resistor is a cutoff PMOS; XMH is a PMOS in weak inversion at a fixed current density, for
the reasons given in the conveyors' notes. The `loop` bench's pm_reference_deg is 71.1, 78.1 and
66.6 deg (tt, ss_cold, ff_hot) with the conveyors' repairs as well, against 70.5, 76.4 and 68.0.

## Headroom of the REF buffer

The review of the first circuit (FC6) found two devices of the buffer under their V_dsat at ss_cold: the follower's sink XMNS (VG1 sat at 113 mV against 139 mV) and, with 460 uA sunk, XM1 (75 mV against 117 mV), since GN had to rise to 0.56 V to drive XM2 and REF is only 0.63 V. It also found XMP's quiescent set by a 0.065 um2 diode. The repair:

- XMNB and XMNS moved from G to a new line GL, a 5 uA PMOS copy into a 10/2 um NMOS diode in weak inversion, so their V_dsat falls by 35 to 55 mV. XMNB runs at L = 2 um, since on GL at L = 1 um its output conductance raised \|Z_REF\| at 15 MHz by 4 ohm.
- XM2 is 2.5 times wider (100/0.2 um), so 460 uA needs GN at 0.50 V instead of 0.56 V.
- XM1 is 50 um wide at 25 uA instead of 40 um at 30 uA. Its V_SG is lower, so VG1 rises by 20 mV, and its V_dsat falls to 0.10 V.
- XMPQ is one 2 um finger of XMP at 12.5 uA (XMP = 7 x XMPQ), four times the diode's area.
- XMH's current is 90 nA instead of 60 nA, and C_bat 0.9 pF instead of 0.6 pF, so their corner stays where it was (about 60 kHz at ff_hot by the 60 nA figures scaled). With XM2 at 100 um, GP's swing under the tone is more one-sided, and at 60 nA the `hold` bench found GP 3.26 mV off its level at tt (2.21 mV before the repair), over the 3 mV row. At 90 nA GP's held offset is 2.61, -1.01 and -0.64 mV (tt, ss_cold, ff_hot; `signoff sim signoff/volant.toml hold --corner C --samples 0`), and the row's figure, the worst gate, 2.61, 2.29 (CCII2's gate) and 0.64 mV. 120 nA gave 2.21 mV at tt but -4.15 mV at ss_cold, so the element is not simply stronger against the other leakage on GP.
- The snubber's resistor is 500 ohm. With GN's conductance lower, the loop's phase at n = 0 dipped to -187 deg near 30 MHz at ss_cold while its gain was still 9, a conditionally stable loop. The larger resistor brings it back to -176 deg.

REF's level moves by -1.5 to -1.9 mV, and the bias block takes about 15 uA more by the operating points' currents (10 uA more into the diode, 5 uA for GL; XMP's quiescent only splits differently between XM1 and XM2). The `supply` bench was not rerun.

V_DS against V_dsat (PSP's vdss) in mV, from `.op` of the macro at n = 15 with VR at the top, with a DC source pushing 0 or 460 uA into REF. The deck is the `loop` bench's (from `signoff sim signoff/volant.toml loop --corner C --samples 0`), with its control section replaced by the two operating points and the source added. Before the repair the three failing cases read 113/139 (XMNS, ss_cold idle), 99/139 (XMNS, ss_cold 460 uA) and 70/118 (XM1, ss_cold 460 uA), and XMNB at ff_hot idle read 242/215.

| Device | tt idle | tt 460 uA | ss_cold idle | ss_cold 460 uA | ff_hot idle | ff_hot 460 uA |
|---|---|---|---|---|---|---|
| XM1 | 360/126 | 255/127 | 221/102 | 126/104 | 495/146 | 383/147 |
| XM2 | 661/118 | 662/136 | 627/90 | 627/111 | 696/140 | 697/156 |
| XMNB | 301/130 | 406/130 | 406/104 | 501/104 | 201/154 | 314/154 |
| XMNS | 258/132 | 253/132 | 136/105 | 131/105 | 386/155 | 382/155 |
| XMSF | 939/133 | 944/133 | 1001/104 | 1006/104 | 871/160 | 876/160 |
| XMEA | 251/115 | 251/115 | 258/90 | 258/90 | 263/136 | 263/136 |
| XMEB | 206/115 | 201/115 | 250/90 | 244/90 | 180/137 | 174/137 |
| XMEL1 | 553/206 | 553/206 | 594/167 | 594/167 | 498/237 | 498/237 |
| XMEL2 | 598/206 | 604/206 | 602/167 | 608/167 | 581/237 | 586/237 |
| XMNT | 396/174 | 396/174 | 288/140 | 288/140 | 499/206 | 499/206 |
| XMP | 539/178 | 538/178 | 513/143 | 513/143 | 564/206 | 563/206 |
| XMPQ, XMNQ | 534/178, 666/178 | same | 627/145, 513/146 | same | 436/204, 824/207 | same |

At DC the 460 uA flows through XM2 on top of XMP's quiescent (504 to 528 uA), since GP holds its level; under a tone XMP turns down as GN rises, so this is the harder case.

The REF loop's phase margin, from the `loop` bench's REF probe (worst of n = 0 and 15), and the same probe in a copy of the bench's deck with 460 uA pushed into REF (the same scratch deck as above with an AC run per probe mode, margins taken with the project's own `measure.post.loop_margin`). The lowest phase where the loop gain is above 1 is from the same runs, at n = 0.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_reference_deg, idle, before / after | 71.4 / 67.0 | 78.4 / 71.7 | 66.8 / 63.8 |
| phase margin with 460 uA sunk, before / after | 60.7 / 58.0 | 78.0 / 58.0 | 60.7 / 58.9 |
| lowest phase above unit gain, n = 0 idle, before / after | -168 / -169 deg | -171 / -176 deg | -162 / -166 deg |
| \|Z_REF\| at 15 MHz, n = 15 idle, before / after (ohm) | 14.4 / 15.9 | 12.8 / 10.3 | 21.2 / 24.0 |
| \|Z_REF\| at 15 MHz, n = 15, 460 uA sunk, before / after (ohm) | 5.5 / 4.7 | 17.7 / 3.4 | 7.0 / 7.3 |

Before the repair the 460 uA case at ss_cold kept its margin only because XM1 in triode had lowered the local loop's gain, which shows as the 17.7 ohm. \|Z_REF\| comes from an AC run of the same deck with 1 A into REF.

XMP's quiescent spread from the diode: 40 mismatch draws (seeds 1 to 40) of a small deck at tt, XMPQ fed by an ideal source and XMP's drain held at 0.66 V, the kit's mismatch models. It was 86.5 uA with 9.6 % per sigma with the 0.5 um diode at 2.7 uA, and is 87.2 uA with 5.7 % per sigma now (74 to 99 uA over the 40 draws). Pelgrom's estimate from the kit's PMOS parameters (2.2 mV um for the threshold, gm/I of XMP 11.5 /V) gives 10.5 % and 5.8 %.

## Integration changes

- REF's sense side is the port REFS (the gate of the error amplifier's REF input and the source of
  XM1), joined to REF by the top level, so that the `loop` bench can probe the REF loop.
- The large resistor on GP and the snubber resistor changed as described above.
- The figures under "Measured figures" come from block benches run while the block was designed,
  with ideal loads, before the headroom repair; they are not kept in the repository and were not
  rerun. The figures under "Headroom of the REF buffer" come from the macro. The macro's sign-off
  figures are in the README.
