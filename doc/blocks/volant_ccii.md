# volant_ccii1 and volant_ccii2: class AB current conveyors

Both cells are the CCII+ of Fig. 4 in "Low-Power Class-AB CMOS Voltage Feedback Current
Operational Amplifier with Tunable Gain and Bandwidth" (Section III-B), mirror-imaged:

- an NMOS-input five-transistor error amplifier compares X with Y and drives the gates G of a
  PMOS cascode mirror (MP1/MCP1 to X, MP2/MCP2 to Z);
- NMOS sinks MN1/MN2 (cascodes MCN1/MCN2) sit on a quasi-floating gate QFG. C_bat (cap_cmim) couples
  the swing of G onto QFG, so a falling G turns the PMOS on and the NMOS off at once (class AB);
  at DC, QFG sits on VBN, the IB diode, so the quiescent current is a copy of IB;
- Z repeats the X devices, so I_Z = I_P - I_N = I_X;
- in CCII1, R_M + C_M from G to X compensate the loop (Miller with a nulling resistor); in CCII2,
  C_M goes from G to a source follower of X, whose 1/gm is the nulling resistor (below);
- a clamp (NMOS + half-size dummy) ties QFG to VBN while CLAMP = 1;
- sleep: PDB pulls G, the load gates and VBPC to VDD; PD pulls IB and VBNC to VSS; a foot switch
  opens the tail and the bias legs, so the pull-up on G does not leak through the tail.

CCII1 adds RT (rhigh, 490 kohm) and Cc (cap_cmim, 5 pF) from Z to REF, and a damper on X:
R_D (rsil, 1.46 kohm) in series with C_D (cap_cmim, 10 pF) to REF. Without it, r_i (an inductance
of about 5 uH, C_G / (gm1 gm_out)) resonates with the 1 pF of the source and X's own capacitance at
45-55 MHz, |Z| at IIN reaches 3.5 kohm, and at n = 0 the input current passes R2 into X2 (the direct
transmission G_o of equation 1 of the paper): the n = 0 bandwidth was 87 MHz against 27 MHz at n = 15.
R_D caps |Z| at IIN near 1.1-1.4 kohm; it also splits the feedback current with r_i, a pole at
R_D / (2 pi L) ~ 46 MHz in the outer loop, which Cc 5 pF (crossover down to 9-10 MHz at n = 15) pays for.

## Sizes and reasons

| | CCII1 | CCII2 | reason |
|---|---|---|---|
| EA tail | 40 uA | 280 uA | r_i at 13 MHz; follower speed |
| EA pair | 160/1.25 um | 30/0.5 um | offset (kit NMOS 3.9 mV um); small C on X2 |
| X and Z branches | 25 uA | 20 uA (tt), 15.5 (ss_cold), 22.8 (ff_hot) | output-branch budget 30 uA at ff_hot, which carries 6 uA of the loop's DC as well |
| main PMOS | 20/1 | 80/0.5 | 460 uA peak in CCII2 at V_SG 0.68 V (ss) |
| NMOS sinks | 25/0.5 | 110/0.5, 44 units | twice the area (X-Z matching), low density (swing); IB diode 26 of the same units |
| C_bat | 1 pF | 4 pF | coupling 0.85 onto the wider sinks |
| R_M, C_M | 6 kohm, 0.9 pF | follower of X (1/gm 0.55 kohm), 3.5 pF | zero near the X pole; CCII2's C_M draws no current from X |
| EA mirror load | | 60/0.5 | G reaches VDD - 0.1 V: the sink peak at ff_hot |
| EA tail bias | IB diode | own diode from an 11 uA PMOS copy | the IB diode now has sink units |
| VBNC | 0.56 V | 0.70 (ss_cold), 0.64 (tt), 0.58 V (ff_hot) | CCII2: NMOS diode at the cascode's peak density + 5 uA x 50 kohm: the Z cascode stays saturated at IOUT = VDD/2 - 0.15 V |

### The element that holds QFG

QFG takes its DC from IB through one PMOS (XMH) whose gate and N-well sit at the mean of its two
ends, so its current is odd in QFG - IB and a signal on QFG does not pump charge onto the gate.
HM is that mean. Two equal cap_cmim (XCH1, XCH2) set it at the signal, with XCH2 smaller by the
5 fF of wire load that HM carries to VSS, and two weak copies of XMH (XMHA, XMHB) set its DC. The
gate HG follows HM through XCHG above about 1 kHz. Its DC comes from an NMOS follower (XMHF) on HF,
a copy of HM without the signal, through XMHT. CLAMP ties HG to the follower (XMCG) while it ties QFG to
IB, since HG would otherwise wake a supply's worth off and take XMHT's 0.5 ms to return. The follower runs in weak inversion from a sink on IB,
so XMH's V_SG is VBN less about 80 mV and tracks the PMOS threshold the way VBN tracks the NMOS one.
XMH then conducts 2.8e-7 to 3.1e-7 S in CCII2 at every corner (7.5e-8 to 1.3e-7 S in CCII1), so
the gate recovers with about 30 us. A stronger XMH recovers faster but, since its current grows as
sinh of the voltage, carries so much at the peaks of the swing that it distorts the coupling: with
8e-7 S the `thd` bench gave -39.8 dB at ff_hot.

The specification names a cutoff PMOS as the large resistor. We keep a PMOS, and it departs from a
cutoff device in two ways, both measured. A cutoff PMOS pair (gate and well on the common node,
V_SG = 0) of 0.15/1 um conducts 7.5e-15 S at ss_cold, 5.8e-12 S at tt and 8.3e-10 S at ff_hot, so it
would have to be about 1,500 times wider to beat the sinks' gate current at ss_cold (1.6 pA, 23 pA at
tt, 173 pA at ff_hot), which would bring its corner with C_bat near 50 kHz at ff_hot. XMH instead has
its gate about VBN - 80 mV below its well, so it conducts in weak inversion, and that V_SG follows the
corner. The first plan's stack of eight PMOS with gates on VSS rectified: a signal on QFG pulled the
gate down (the note on the holding element's rectification).

| Element alone, current at +0.2 V over -0.2 V | tt | ss_cold | ff_hot |
|---|---|---|---|
| CCII2, old stack, static | 239 | 525 | 112 |
| CCII2, old stack, 2 us pulse | 168 | 355 | 89 |
| CCII2, XMH, static | 4.3 | 7.0 | 3.5 |
| CCII2, XMH, 2 us pulse | 12.8 | 16.8 | 8.3 |
| CCII1, old stack, static / pulse | 67 / 43 | 192 / 114 | 25 / 17 |
| CCII1, XMH, static / pulse | 2.4 / 25 | 2.7 / 29 | 2.4 / 17 |

These come from a scratch deck of the element alone, with its bias diode fed 10 uA and QFG driven
from a source against IB (static: a DC sweep; pulse: 2 us at +0.2 V, then 2 us at -0.2 V, current
read at the end of each). The element is not odd at 0.2 V below its bias: HG must then sit below
VSS, where XMHT conducts hard and pulls it back, so the current at -0.2 V is 8 to 17 times smaller in
CCII2. CCII1's QFG swings only 8 mV in operation, and CCII2's swings from -0.18 to +0.13 V. The figure
that counts is the gate's level under a long tone in the whole macro, the `hold` bench of the
repairs below (its rows are now taken from the `thd` bench's 110 us tone), and its figures before
and after are under the repairs below.

## Repairs after the first circuit

Every figure below is from `signoff sim signoff/volant.toml BENCH --corner C` on the whole
macro (schematic), unless it names a scratch deck. "Before" is the first circuit as it landed.

### Gates held by an odd element

The element above replaces the rectifying stacks in both conveyors and in the REF buffer.

| `hold`, 200 us tone, 300 uA peak, n = 15 | tt | ss_cold | ff_hot |
|---|---|---|---|
| THD, harmonics 2 to 15, before / after | -34.2 / -42.8 dB | -31.8 / -41.9 | -32.3 / -42.6 |
| output-branch quiescent before the tone | 22.7 uA | 17.3 | 28.4 |
| the same 100 us after the tone, before / after | 14.1 / 23.2 uA | 9.6 / 18.0 | 20.0 / 28.6 |
| CCII2 gate, held level over the last 20 periods, before / after | -35.6 / +0.7 mV | -36.5 / +2.0 | -31.7 / -0.7 |
| REF gate, held level, before / after | -13.7 / +1.9 mV | -39.6 / +0.4 | -6.5 / -1.1 |
| CCII1 gate, held level, before / after | -0.3 / 0.0 mV | -0.1 / 0.0 | -0.6 / 0.0 |
| `thd` THD (harmonics 2 to 5), before / after | -41.1 / -41.2 dB | -38.8 / -39.3 | -40.8 / -40.4 |
| `ac` qfg_op_error_mv, before / after | 2.2 / 1.5 | 1.9 / 0.6 | 3.9 / 3.8 (the network's gate) |

The `thd` bench reads its four periods 2 to 6 us into the tone, while CCII2's gate still carries
most of the step it takes when the tone starts (about -14 mV, recovering with about 30 us), which is
why it gains less than the long tone. The 0.4 dB lost at ff_hot there is the price of XMH's
strength; the held level under a long tone is what a receive slot sees.

### Wide-swing PMOS cascode bias

VBPC was a long PMOS diode. Its level followed the diode's V_SG, so at ff_hot it sat at 0.32 V and
CCII2's X and Z cascodes were in triode at idle. VBPC now comes from a unit of the cascode at its
peak current density (XMPW) under a kit resistor (XRPW) carrying 5 uA, 40 kohm in CCII2 (2.5 uA,
60 kohm in CCII1). The long diode stays as the gate of the PMOS copies only (VBP). CCII2's VBNC
offset resistor went from 50 to 62 kohm to give the sinks more V_DS at their peak.

| CCII2 | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| VBPC at idle, before / after | | 0.259 / 0.311 V | 0.321 / 0.462 V | `ac` operating point, scratch print |
| X cascode V_SD at idle, before / after | | 148 / 193 mV | 42 / 137 mV | same |
| Z cascode V_SD at idle, before / after | | 205 / 250 mV | 88 / 202 mV | same |
| X-to-Z copy, PMOS half at 460 uA, before / after | +0.22 / +0.23 % | +0.18 / +0.23 | +0.27 / +0.22 | scratch DC sweep |
| X-to-Z copy, NMOS half at 460 uA, before / after | -0.50 / -0.46 % | -0.46 / -0.42 | -0.53 / -0.48 | same |
| `thd` THD, before / after | -41.2 / -41.7 dB | -39.3 / -39.8 | -40.4 / -41.2 | `thd` |
| `thd` iq_out_ua, before / after | 22.7 / 23.1 | 17.3 / 17.9 | 28.4 / 28.5 | `thd` |

The scratch DC sweep forces G (or QFG) on CCII2 alone and holds X at REF + 0.11 V and Z at
VDD/2 + 0.15 V for the PMOS half (REF - 0.11 V and VDD/2 - 0.15 V for the NMOS half), as the
network's doubled R2 and the load put them at the 460 uA peak. It gives 0.2 to 0.5 % before and
after; we did not reproduce the 1.6 % reported for the first circuit at ss_cold, so that
figure's conditions must differ from ours. At ss_cold and the peak the main PMOS keep 0.15 V of
V_SD (0.19 V before), in triode against about 0.29 V of V_dsat, with the same V_SD on both sides.
CCII1's cascodes at ff_hot idle went from 131 to 313 mV of V_SD. CCII1's own X-to-Z copy at its
70 uA peak (X at REF + 20 mV, Z1 at REF + 0.15 V, same scratch sweep) is -1.2, -1.0 and -1.5 % before
and -1.7, -1.9 and -1.8 % after for the PMOS half (tt, ss_cold, ff_hot), and -1.1 to -1.5 % for the
NMOS half either way. It lies inside the outer loop. 100 kohm instead of 60 brought the PMOS half back
to -1.2 to -1.4 %, but its idle copy moved the output DC, and `thd` read iq_out_ua 29.1 uA at ff_hot
(28.5 with 60 kohm), so 60 kohm stays.

With both repairs, `hold` gives THD -43.6 dB (tt) and -42.7 dB (ss_cold), an output-branch
quiescent 0.6 uA and 0.8 uA above its level before the tone 100 us after it, and CCII2's gate
held +1.0 mV and +2.4 mV off its bias over the tone; ff_hot is in the table of the final state.

### CCII2's clamp onto a buffered VBN

CCII2's clamp used to tie QFG straight to IB. At a cold wake-up the error amplifier starts late,
G falls by 0.4 V in 50 ns, and following it through C_bat drew all of IB's 10 uA: IB fell to
about 0 V and took CCII2's local bias with it, and the gate was released 85 to 94 mV off (the
note "CCII2's quasi-floating gate off its bias after a cold wake-up"). The clamp now ties QFG to
VCL, the output of a unity-gain buffer on IB: a PMOS pair (16/2 um) from a 10 uA copy of VBP, with
an NMOS mirror of 13 units of the IB diode's own 2.5/0.5 um at its density, so the mirror's
diode sits at VBN and the buffer has no offset from unequal drains. The switch is 1 um (dummy
0.5 um). IB now carries only gate current. The buffer stays on, since its output is a node of its
own that the open switch leaves alone.

| `signoff sim signoff/volant.toml BENCH --corner C` | before | after |
|---|---|---|
| `system` ss_cold: settle_us | no value (output 1.21 uA off at 6 us) | 0.79 |
| `system` ss_cold: qfg_ready_error_mv | 39.2 | 1.16 |
| `system` ss_cold: tone_error_db | 0.109 (log only) | 0.104 |
| `startup` ss_cold: settle_us / qfg_ready_error_mv | no value / 43.7 | 0.79 / 1.79 |
| `system` tt: settle_us / qfg_ready_error_mv / tone_error_db | 0.95 / 1.3 / 0.127 | 0.66 / 1.30 / 0.127 |
| `system` ff_hot: settle_us / qfg_ready_error_mv / tone_error_db | 0.74 / 3.5 / 0.146 | 0.60 / 3.47 / 0.147 |
| `thd` ss_cold: thd_db / iq_out_ua | -42.58 / 17.83 | -42.57 / 17.38 |
| `thd` ff_hot: thd_db / iq_out_ua | | -43.63 / 28.12 |

Not run after the change: `loop`, `ac`, `hold` and `cycle` at any corner, and `thd` at tt.

The CCII2 ratios (tail 137 / 221 / 319 uA and output-branch quiescent 17.8 / 22.9 / 28.0 uA at
ss_cold / tt / ff_hot, scratch `.op`) are unchanged: the tries are in the CCII2 attempts record,
and why a diode cannot sit at its copy's V_DS here is in the note "CCII2's bias diodes cannot sit
at their copies' V_DS".

### State handed back, and what is not repaired

With both repairs (`signoff sim signoff/volant.toml BENCH --corner C`, schematic):

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| hold THD, harmonics 2 to 15 | -43.6 dB | -42.7 | -43.5 | `hold` |
| hold quiescent before / 100 us after the tone | 23.1 / 23.7 uA | 17.9 / 18.7 | 28.5 / 28.8 | `hold` |
| hold worst held gate level | 1.9 mV (REF) | 2.4 (CCII2) | 1.1 (REF) | `hold` |
| thd_db (harmonics 2 to 5) | -41.7 | -39.7 | -41.1 | `thd` |
| iq_out_ua | 23.1 | 17.9 | 28.5 | `thd` |
| bw_mhz, n = 15 | 13.5 | 11.6 | 16.2 | `ac` |
| qfg_op_error_mv | 1.45 | 0.63 | 3.85 (the network's gate) | `ac` |
| pm outer / ccii1 / ccii2 / reference | 49.2 / 52.3 / 69.4 / 71.1 deg | 47.7 / 52.0 / 83.9 / 78.1 | 49.1 / 49.9 / 63.8 / 66.6 | `loop` |

The `hold` rows at tt come from the run before XMCG was added, which acts only while CLAMP is
high. The `thd` row stays missed at ss_cold (-39.7 dB against -40).

Not repaired yet: CCII2's ratios set by V_DS (the tail diode and the sinks' copy of the IB diode,
and the bleed resistor XRTB), the REF buffer's headroom at ss_cold, and CCII2's gate after a cold
wake-up. `signoff sim signoff/volant.toml system --corner ss_cold` with both repairs gives settle_us 1.18,
ready_us 2.47, tone_error_db 0.125, tone_thd_db -44.0 and qfg_ready_error_mv 38.1 (65 before, limit
10), in 19 minutes. CCII2's gate is 94 mV above IB when CLAMP falls, 45 mV at READY, and XMH brings
it to 4.6 mV by 12 us, where the first circuit's stack left it 65 mV off for about a millisecond.
The same run before XMCG was added gave 92.8 mV, with READY at 2.47 us before the output settled
(2.83 us), since XMH was off until its tie restored its gate.

What the record shows of the cause (saved nodes are the gates and their bias levels only):
while CLAMP is high the gate stays 15 to 50 mV below IB, which through the 0.3/0.13 um switch means
about 9 uA flowing through it, so C_bat's driven plate is still slewing; IB itself falls from 0.33 V
to 0.03 V about 1 us after PD falls. We take it (not shown) that the battery's charge is drawn from the 10 uA that feeds
IB, and takes CCII2's own bias with it. At the release the gate steps by 140 mV. A clamp onto a
stiffer copy of VBN than IB, or a release once G has settled, is what we would try next; neither was
built here.

## Measured (scratch benches, not kept: ngspice, kit corners, ideal loads around the block)

| figure | tt | ss_cold | ff_hot | deck |
|---|---|---|---|---|
| CCII2 follower, 250 ohm + 5 pF: crossover / PM | 18.9 MHz / 95 deg | 18.7 / 97 | 19.5 / 97 | F_l2_*_n15 |
| CCII2 follower, 4 kohm + 1 pF: crossover / PM | 109 MHz / 56 deg | 126 / 48.7 | 96 / 63 | F_l2_*_n0 |
| CCII2 quiescent, VDD + VDDO | 323 uA | 258 | 390 | F_l2 |
| CCII2 output branch (VDDO) | 32.6 uA | 24.7 | 42.9 | F_l2 (split) |
| CCII1 loop, 1 pF + 1 Mohm + 4 kohm: crossover / PM | 44 MHz / 56 deg | 52 / 55 | 40 / 53 | F_l1 |
| CCII1 r_i at 13 MHz (1 MHz) | 412 ohm (78) | 375 (66) | 427 (85) | F_l1 |
| CCII1 quiescent | 100 uA | 84 | 115 | F_l1 |
| .op QFG minus VBN, CCII2 / CCII1 | -2.6 / -2.2 mV | -3.0 / -1.9 | +2.2 / -2.4 | F_l2, F_l1 |
| outer loop n = 15: crossover / PM / T(100 kHz) | 10.2 MHz / 65 deg / 36.7 dB | 9.4 / 67 / 39.6 | 11.1 / 65 / 33.6 | F_ol_*_15 |
| outer loop n = 0: crossover / PM | 14.3 MHz / 78 deg | 12.5 / 80 | 16.6 / 76 | F_ol_*_0 |
| closed loop n = 15: gain at 100 kHz / -3 dB | 23.94 dB / 20.7 MHz | 23.97 / 17.3 | 23.86 / 26.1 | F_cl_*_15 |
| closed loop THD of IOUT, 1 MHz, 294 uA peak, n = 15 | -50.7 dB | -50.6 | -40.0 | F_clthd |
| CCII2 alone, THD of Z, 1 MHz, ~300 uA peak | -42.8 dB | -38.4 | -27.8 | F_thd2 |
| CCII2 alone, Z - X copy error, HD2 / HD3 | -55 / -54 dB | -59 / -55 | -50 / -53 | F_thd2 |
| sleep, both blocks, ff_hot: CCII1 / CCII2 VDD / VDDO | | | 12 nA / 52 nA / 12 nA | F_sleep |
| wake, n = 15, 10 uA out of IIN: IOUT within 3 uA | 0.53 us | 0.58 | 0.45 | F_wake |
| wake: QFG - VBN at release / worst after | <0.001 / 0.23 mV | 0.04 / 0.30 | <0.001 / 0.31 | F_wake |
| wake: local bias at 0.8 us vs 12 us | < 0.01 % | VBPC2 1.7 %, VBNC2 0.6 %, IB2 0.2 % | < 0.01 % | F_wake |

The closed-loop benches use ideal R2 = 3.5 kohm and R1 = R2/15 with 2 pF estimated on X2, REF as an
ideal 0.66 V source, and IB as an ideal 10 uA source (in the wake bench ramping to 10 uA in 0.5 us).

## CCII1 after the damper (sign-off benches, VR top, --samples 0)

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| bw_ratio | 1.71 (scratch, codes 0/1/15) | 1.970 | op fails, codes 0-8 | gain |
| bandwidth n = 15 | 19.7 MHz | 16.3 | 22.7 | ac |
| gain error | 0.31 dB (A) | 0.18 | - | gain |
| pm outer / ccii1 | 57.6 / 54.0 deg | 60.3 / 58.4 | see attempts | loop |
| n = 0 peak | +2.3 dB at 22 MHz | +0.9 dB | - | scratch |

## CCII2's Miller capacitor on a follower of X

Z copies every current of X's devices, including the current that charges capacitance on X. With
C_M from G to X (through R_M), that current was as large as the network's own at n = 0 and 10 MHz,
since X swings R2 times the input current at every gain. It put a zero at about
(1 + n) / (2 pi R2 C_X), with C_X near 5.5 pF, into the output, near 9 MHz at n = 0 and sixteen
times higher at n = 15, so n = 0 reached 32.5 MHz against 13 MHz at n = 15 (tt). Splitting a copy of
the gain deck with 0 V sources in the drains of X's devices and in C_M's lead showed that C_M
carries all but about 1 % of the difference between the output and the network's current.

C_M now returns to XF, the source of an NMOS follower of X (XMFB, 120/0.5 um) with a sink of 156 IB
units and a PMOS header that PD opens. X then carries only its drains and the follower's gate. The
follower's 1/gm (0.55 kohm at every corner, 53 to 94 uA) stands in series with C_M in place of
R_M, and gives the zero that R_M gave. It must stay low: with 20 uA (1/gm near 1.8 kohm) the
follower's loop flattened at gm1/gm_F above the G pole and crossed near 140 MHz with 31 deg at
n = 0, 21 deg at VR low. At 60 uA nominal and C_M 3.5 pF it keeps 53 deg at n = 0, VR low and
ff_hot, where the load is lightest. A smaller C_M raises the follower's loop gain at n = 15, so
CCII2's r_o above 5 MHz falls and the n = 15 bandwidth rises, which is why C_M went from 4 to
3.5 pF. CCII1's own loop lost about 2 deg at VR low with the new output impedance of X2, and its
R_M and C_M went from 5 kohm and 0.75 pF to 6 kohm and 0.9 pF.

The follower sits at 0.25 V (ss_cold) to 0.47 V (ff_hot), so its sink keeps 0.25 V of V_DS at
the cold corner. The attempts are in the attempts record of CCII2. "Before" is the circuit as it stood before this change, from the
sign-off run in the project's results table (the ratio at tt rerun here gave the same 2.501).

| `signoff sim signoff/volant.toml BENCH --corner C --samples 0`, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain: bw_ratio, before / after | 2.501 / 1.522 | 2.627 / 1.570 | 2.28 / 1.509 |
| gain: n = 0 / n = 15 bandwidth after | 17.1 / 13.4 MHz | 15.9 / 11.9 | 20.8 / 15.6 |
| gain: gain_error_db after | 0.160 | 0.109 | 0.208 |
| ac: bw_mhz after | 13.39 | 11.95 | 15.63 |
| ac: qfg_op_error_mv after | 1.29 | 0.62 | 3.26 |
| loop: pm outer / ccii1 / ccii2 / reference after | 53.0 / 58.6 / 69.3 / 70.6 | 49.3 / 59.0 / 80.6 / 77.1 | 54.7 / 55.4 / 62.3 / 67.7 |
| loop: pm_vr_low_deg / pm_ccii2_clamp_deg after | 55.7 / 84.1 | 56.3 / 86.8 | 52.3 / 80.6 |
| thd: thd_db, before / after | -43.8 / -42.47 | -42.58 / -41.74 | -43.54 / -43.07 |
| thd: thd_dc_db after / iq_out_ua after | -44.20 / 22.9 | -42.69 / 17.8 | -46.75 / 28.0 |
| supply: active_mw, before / after | 0.701 / 0.788 | | 1.045 (after; the row is at tt) |
| supply: sleep_ua after | 0.40 | | 1.21 (1.245 before) |

THD lost 0.5 to 1.3 dB, which we have not traced; it stays met with 1.7 dB to spare at ss_cold.
The extra 87 uW is the follower's current. `system` at tt gives settle_us 0.996 and tone_error_db 0.143,
and `hold` at ss_cold thd_db -41.76 with CCII2's gate held 2.29 mV off its bias. Not run on this
circuit: the gain bench's mismatch samples, `hold` at tt and ff_hot, `cycle`, `startup`,
`second_state`, `noise`, and `system` at ss_cold and ff_hot.

## Unmet, and why

- CCII2's follower crosses at 17-20 MHz with 250 ohm (goal about 65 MHz). Its output stage gives
  gm2 x 250 ohm = 0.25 at 30 uA quiescent, so the loop gain is about 4 at DC and the crossover is 4x
  the G pole; the 4 kohm + 1 pF case then needs C_M = 2.2 pF for 45 deg at ss_cold, which sets that
  pole. r_o of X2 at 13 MHz is therefore of order 150 ohm and 16 r_o is comparable to R2.
- Closed-loop THD at ff_hot is -40.0 dB, on the limit (target -46). The sinks run out of gate swing
  (G close to VDD). CCII2 alone (no outer loop) is -28 to -43 dB; its Z - X copy error is under -50 dB.
- CCII2's VDDO branch is 32.6 uA at tt (budget 30) and 43 uA at ff_hot: 19 units instead of 22 give
  28.5 uA but -37.5 dB THD at ff_hot.
- CCII1: r_i at 13 MHz is 412-427 ohm at tt and ff_hot (goal about 400); 100 uA at tt (budget 80).
- CCII1 offset: pair 200 um2 each, about 1.3 mV at 3 sigma with the kit's 3.9 mV um for NMOS
  (1 mV needs about 500 um2 each, which would add about 1 pF on X1); systematic 0.3-0.5 mV.
  No Monte Carlo was run; the X2-to-Z2 matching (about 1.5 % at 3 sigma sourcing, 2.5 % sinking,
  hand estimate from the kit figures) was not simulated either.
- At n = 0 the IOUT response peaks +11 to +15 dB at 44-52 MHz: the 1 pF on IIN resonates with
  CCII1's inductive r_i (about 5 uH). Without the 1 pF the peak is 2.8 dB. It is outside the band,
  but a -3 dB bandwidth read at n = 0 lands at 100-120 MHz.
- Wake at ss_cold: VBPC of CCII2 is 1.7 % off at 0.8 us because charging C_bat through the clamp
  draws on IB for the first 0.5 us. (3 pF of C_bat made this 13 %, so C_bat stays at 2 pF.)

## Design failures met

- QFG `.op` 100-140 mV below VBN: gate tunnelling, not gmin, sets a gate-at-VDD R_large. Fix: weak
  PMOS stack with gates on VSS (above).
- Follower unstable with 4 kohm + 1 pF (-62 deg): the output stage gain there is 16x that at 250 ohm.
  Fix: R_M + C_M, sized at ss_cold.
- Sleep leakage 0.7 uA in CCII2: the G pull-up leaked through the input pair and the 560-wide tail.
  Fix: foot switch under the tail and bias legs (52 nA).
- THD -36 dB at tt, -23 dB at ss_cold at 300 uA: the main NMOS sinks fell into triode under their
  cascodes. Fix: VBNC 0.8-0.9 V and cascodes twice as wide; -51 dB at tt and ss_cold.
- THD -37 dB at ff_hot: 300 uA of sink needed more gate swing than G has. Fix: sinks twice as wide.

## Integration changes

- Each conveyor's error amplifier senses X through its own port XS, which the top level joins to X.
  The `loop` bench puts Tian's probe between them.
- The nulling resistors (R_M) and CCII1's damper resistor are rsil, not rppd: the kit's resistor
  models on these zero-current nodes lost the operating point at 85 C, and rhigh's temperature
  coefficient moved CCII2's zero too far at ss_cold (see the design note on the hot-corner
  operating point). rppd stays for CCII2's VBNC offset and tail bleed, which carry DC.
- The block figures above come from block benches run while the conveyors were designed, with
  ideal loads and sources around them; those benches are not kept in the repository. The macro's
  figures are in the README.
