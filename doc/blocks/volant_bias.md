# volant_bias

The bias block turns the 10 uA reference pushed into IREF into three 10 uA currents sourced into the clients' IB pins, and it makes REF, the macro's signal ground at 0.55 VDD, with a buffer that sinks the feedback network's DC and holds a low impedance up to 15 MHz. PD puts all of it to sleep.

## How it works

**Current bias.** IREF feeds a self-biased NMOS cascode: the reference current crosses a 13 kohm rhigh (XRN) between the cascode gate (the IREF pin) and the mirror gate G, so the bottom device XMN1 keeps about 0.2 V of Vds without a second bias branch. XMN3/XMN4 copy the current into a PMOS reference built the same way (XRP between VBP and VBPC), and three identical PMOS cascodes XMP11..XMP32 source IB1..IB3. The PMOS mirror devices work in weak inversion, so each output stays in saturation to about VDD - 0.2 V. NMOS copies of G bias the REF buffer.

**REF divider.** Twenty equal rhigh units (14.9 kohm each at tt) give 11/20 of VDD on VDIV, about 4 uA, with a PMOS switch at the top that opens in sleep and 0.9 pF on VDIV. Equal units keep the ratio independent of the resistor corner.

**REF buffer.** The buffer sinks the DC that R1 delivers (n times the mixer DC) through a driven NMOS, and sources AC through a PMOS on a quasi-floating gate, as the architecture requires. Its core is a flipped voltage follower:

- XM1, a PMOS with its source and well on REF and its gate on VG1, carries a fixed ~30 uA set by XMNB at its drain GN. Any change of REF turns into a large swing on GN.
- GN drives the sink XM2 directly, and through C_bat (XCB, 0.6 pF) the gate GP of the source XMP. GP takes its DC from VBPQ through one PMOS (XMH) whose gate and well sit at the mean of GP and VBPQ, described below, and XMP is 28 times the bias diode XMPQ, so its quiescent current (~90 uA) covers XM1 and leaves ~50 uA in XM2.
- This local loop has a single high-impedance node (GN), so it crosses near 150 to 190 MHz. The 250 ohm (rsil) + 10 pF snubber on REF (XRS, XCS) gives the REF node a real part above ~65 MHz, so the loop keeps its margin when R1 is off (n = 0) and REF sees only capacitance.
- A five-transistor NMOS error amplifier compares REF with VDIV and sets VG1 through a 3 uA NMOS follower. VG1 sits between 0.1 V (ss_cold) and 0.37 V (ff_hot), which no NMOS-input amplifier output can reach directly at REF's common mode. Its compensation is 0.6 pF in series with ~80 kohm (XCE, XRZ). Below ~3 MHz it is a slow integrator that fixes REF's DC level; above that the resistor gives a flat gain in phase with XM1, which roughly halves REF's impedance at 15 MHz. XCG (0.5 pF) on VG1 keeps XM1's gate still at the local loop's crossover.

**Holding GP.** XMH (0.3/2 um) connects GP to VBPQ with its N-well on HM, the mean of its two ends, and its gate on HG = HM - V_SG(XMHD). HM is set at the signal by two equal cap_cmim (XCH2 is trimmed smaller for the wire load and the buffer's input, at tt) and at DC by two weak copies of XMH. A five-transistor unity buffer copies HM to HN, and XMHD, a PMOS diode 77 times XMH's W/L with its well on its source, carries a fixed 60 nA from HN to HG. XMH therefore runs at a fixed current density, and its conductance (1.4e-7 to 2.4e-7 S) moves little with the corner. Its current is odd in GP - VBPQ, so a signal on GP does not move GP's mean. The buffer takes 1 uA from the G line. The four weak PMOS with gates on VSS that held GP before rectified the signal (the note on the holding element's rectification).

**Sleep.** PD = 1 shunts IREF to VSS through XMSH (the pin sits at ~3 mV with 10 uA forced in, and nothing on IREF connects to VDD), pulls G, VG1, GN and REF to VSS, and pulls VBP, VBPC, VBPQ and the amplifier's load gate to VDD. The divider and the follower have PMOS switches on PD in their supply paths. The amplifier output E is pulled to VDD rather than VSS: pulled low, the input pair became a leaking NMOS between the pulled-up load and E (50 nA at ff_hot). CLAMP = 1 ties GP to VBPQ through a 2 um CMOS switch with half-size dummies. Both halves are needed, because at ss_cold VBPQ sits mid-supply (0.52 V).

## Sizes

Reasons that do not fit beside the device:

| Device | Size | Reason |
|---|---|---|
| XMN2, XMN4 | 10u/0.5u | four times XMN1's W/L, so their lower Vgs adds to the drop on XRN and XMN1 keeps ~0.2 V |
| XRP, XMP1R..XMP31 | rhigh 0.5u x 4u (13 kohm), 20u/1u | a 6 um resistor with 10u/1u mirror devices put VBPC at 0.30 V at ss_cold and XMN4 into triode (-3.6 % on IB) |
| XM1 | 40u/0.3u, ng=8 | L = 0.3 has the lowest PMOS Vsg at ss_cold (0.50 V against 0.55 V at 0.13 and 0.65 V at 1 um), which keeps VG1 above 0.1 V |
| XM2 | 40u/0.2u | at L = 0.13 the NMOS threshold rises enough to put GN at 0.50 V already at quiescent at ss_cold, leaving XM1 0.12 V of Vsd |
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

- With R1 open the loop gain's phase dips to -141 to -154 deg near 30 MHz (-160 deg at ff, -40 C) while its magnitude is still above 1. The phase never crosses -180 deg, so the loop is stable, but the error amplifier's flat gain above 3 MHz is what sets this dip. A larger XCG removes it at the cost of impedance at 15 MHz.
- Z_REF at 15 MHz reaches 23.4 ohm at the ss, 85 C crossing, close to the 25 ohm target.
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
In the `hold` bench (`signoff sim signoff/volant.toml hold --corner C`, 200 us tone, 300 uA, n = 15)
GP's mean over the last 20 periods of the tone stood -13.7 mV (tt), -39.6 mV (ss_cold) and -6.5 mV (ff_hot) off its
level before the tone, and now stands +1.9 mV, +0.4 mV and -1.1 mV (ff_hot). The specification's
large resistor is a cutoff PMOS; XMH is a PMOS in weak inversion at a fixed current density, for
the reasons given in the conveyors' notes. The `loop` bench's pm_reference_deg is 71.1, 78.1 and
66.6 deg (tt, ss_cold, ff_hot) with the conveyors' repairs as well, against 70.5, 76.4 and 68.0.

## Integration changes

- REF's sense side is the port REFS (the gate of the error amplifier's REF input and the source of
  XM1), joined to REF by the top level, so that the `loop` bench can probe the REF loop.
- The large resistor on GP and the snubber resistor changed as described above.
- The figures above come from block benches run while the block was designed, with ideal loads;
  they are not kept in the repository. The macro's figures are in the README.
