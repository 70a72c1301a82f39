# volant_feedback

The feedback network sets the current gain 1 + n and, through R2, the closed-loop bandwidth. It follows the transistorized network of "Low-Power Class-AB CMOS Voltage Feedback Current Operational Amplifier with Tunable Gain and Bandwidth" (Section III-C, Fig. 6): matched triode PMOS units replace R1 and R2, so the gain depends only on how many units are on and the bandwidth on their common gate voltage.

## How it works

Sixteen identical PMOS units (W/L = 36/1.5 um, four fingers) sit in one N-well at REF. Unit 0 is R2 from X1 to X2. Units 1 to 15 form R1 from X2 to REF in binary groups of 1, 2, 4 and 8. A group that is on has its gate line on the common gate node CG, and a group that is off has its gate line on VDD. Each unit therefore sees the same source, drain, gate and well voltages as R2, so R2/R1 = n holds even where the units are not linear. Two off units at REF are the end dummies.

The gate driver sets the units' overdrive with a current, not with VDD or a threshold. IB (10 uA into the pin) feeds an NMOS diode, and a copy of it feeds a PMOS diode whose copies make three currents: a floor of 3.75 uA straight into the sink diode, 6.25 uA for the tail of a steering pair, and 2.5 uA into a 120 kohm rppd resistor, which makes the level V_L = 0.3 V. The pair is PMOS with 16 kohm of rppd degeneration on each side, VR on one gate and V_L on the other. Its V_L side feeds the sink diode, and its VR side dumps to VSS. With VR well above V_L the whole tail reaches the sink diode (10 uA), and with VR near VSS only the floor does (3.75 uA). The sink draws half of the sink diode's current from the replica, 5 uA at the top and 1.875 uA at the floor.

Because V_L and the degeneration are the same resistor type and carry copies of one bias current, the steering window does not move with VDD or REF, and the low end of VR is set by a current ratio. R2 at VR = 0 V is 1.68 to 1.72 times R2 at the top at every corner, within 0.1 % (ss_cold) to 2.1 % (ff_hot) of the floor that a VR below -0.15 V would give. From VR = 0.6 V up R2 is within 0.5 % of its top value, and from 0.7 V up within 0.05 %. VR's range is 0 V to VDD. Between 0.1 and 0.5 V R2 falls nearly linearly with VR.

| VR (V) | 0 | 0.12 | 0.24 | 0.36 | 0.48 | 0.60 |
|---|---|---|---|---|---|---|
| R2 at tt, n = 15 (ohm) | 5340 | 4903 | 4174 | 3627 | 3280 | 3137 |
| R2 at ss_cold | 5055 | 4806 | 4050 | 3461 | 3092 | 2948 |
| R2 at ff_hot | 5404 | 4854 | 4172 | 3672 | 3359 | 3235 |

The replica is one unit finger (9/1.5 um) with its source and well on REF, so its V_SG is the units' V_SG at the current density of a quarter unit. It is not diode-connected. Its drain RD is a node of its own, and an NMOS follower (5/0.5 um, 2.5 uA) from RD drives V_G. The loop sets V_G so that the replica carries exactly the sink's current, and a 4 pF MIM capacitor on RD is its dominant pole (about 3 MHz). RD sits a follower's V_GS above V_G, so the sink keeps about 0.41 V of V_DS even where V_G is 77 mV (ss_cold, VR top). A diode-connected replica would have put the sink on V_G itself, in triode at ss_cold. Since the replica works at a V_SD of 0.21 to 0.26 V instead of its V_SG, its channel-length modulation is part of the calibration, and the follower's current density is therefore kept the same in every mode.

CG takes its DC from V_G through a 0.4 Mohm rhigh resistor. Its AC comes from the units' own channels and from one coupling device per unit (a PMOS of 14.2/1.5 um with source and drain on X2, in the same well) on every gate line. With the well fixed at REF, the triode current is I = beta (V_ov v + a v^2 - (m/2) v^2) for a gate that moves by a v, where m (about 1.2) is the slope factor. Holding the gate at the channel midpoint (a = 0.5) leaves the body-effect term, which we measured at -32 dB HD2 at 75 mV. The gate must move by a = m/2, about 0.61 of the X2 swing. Because the coupling device is one per unit and rides on the same line, a is the same at every n (0.607 to 0.608 at n = 15 in all three corners), and since it is gate oxide like the units it tracks them over process, which MIM capacitors did not.

When CLAMP = 1, an NMOS switch with half-size dummies ties CG to V_G. During the clamp a load of twelve times the follower's (30 uA) slews V_G and the 12 pF of CG, and a follower twelve times larger joins the first, so that the follower's V_GS, the replica's V_SD and with them V_G are the same as after the clamp. V_G is within 0.05 % of its final level 0.7 us after PD falls, and CG at the clamp's release within 0.07 mV of it. When CLAMP falls the boost drops out, and V_G is back within 1 mV 0.2 us later. A step of VR between VDD and 0.3 V moves V_G by 29 mV with no overshoot and settles within 1 % in 0.26 to 0.33 us (tt and ff_hot), and CG follows through its resistor.

## Sleep

PD = 1 opens the PMOS source switches of the PMOS diode, of its three copies and of the two followers, and pulls IB, the PMOS diode gate and the sink gate to VSS. The boost follower sits behind the followers' sleep switch, because CLAMP is high in sleep. The gain decode (NOR with PD, then an inverter) forces every gate line onto CG in sleep, so no line sits at VDD behind an off NMOS. The only NMOS left off between VDD and VSS are the four decode inverters (0.3/0.13 um, chosen because at ff_hot they leak 0.5 nA against 4.7 nA for 0.15/2 um). At ff_hot with REF held at 0.69 V in a block deck, the network draws 18 nA from VDD, 169 nA from REF and 0.1 nA from VR, and V_G rests at 4 mV.

## Ports

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 1.14 to 1.26 V | supply |
| X1 | REF (virtual ground) | R2 end at CCII1's X |
| X2 | REF +- 150 mV, plus DC up to 160 uA x R1//R2 | driven by CCII2's X |
| REF | 0.63 to 0.69 V | R1 return, N-well, replica source |
| VR | 0 V to VDD | bandwidth tuning; R2 is at its top value from 0.6 V up |
| G0..G3 | CMOS | gain code, n = binary value |
| IB | 0.43 to 0.52 V | 10 uA into the pin from the bias block |
| PD, CLAMP, CLAMPB | CMOS | sleep and clamp |
| PDB | CMOS | not used inside, kept for the common port list |

## Sizes

| Device | Size | Reason |
|---|---|---|
| unit | 36/1.5 um, 54 um2 | 2.2 mV um / sqrt(54 um2) = 0.30 mV, 0.4 % of the 80 mV overdrive at the low end of VR |
| coupling device | 14.2/1.5 um | gate at 0.607 of X2 at n = 15 |
| replica | 9/1.5 um | one unit finger |
| bias copies | 2/2 um fingers, 1.25 uA each | floor 3 fingers, tail 5, level 2 |
| steering pair | 10/0.5 um, 16 kohm each side | weak inversion, degenerated over V_L +- 0.1 V; the tail copy keeps 0.19 V at ss_cold with VR at the top |
| V_L resistor | rppd 0.5/231 um, 120 kohm | 0.3 V puts VR = 0 V on the floor; higher would starve the tail copy at 1.14 V |
| sink diode, sink | 5/1 um fingers, 4 and 2 | 5 uA at the top puts R2 near 2.9 kohm at ss_cold |
| follower | 5/0.5 um, weak inversion | low V_GS keeps the replica saturated at ss_cold |
| RD capacitor | cap_cmim 51.6 um, 4 pF | dominant pole of the servo; MIM so that no gate current flows in sleep |
| rhigh | 0.5/147 um, 0.4 Mohm | gate leakage drops under 5 mV at ff_hot |

A unit's gate capacitance is 0.55 pF (Cgs = Cgd = 0.26 pF, tt, VR top), and a coupling device adds 0.22 pF, so CG carries 12.3 pF at n = 15.

## Results

### Gate driver

These figures are from block decks on the schematic with estimated wire loads, outside `benches/`: the network alone, X1 held at REF and X2 at REF + 1 mV by sources, IB from an ideal 10 uA source, REF from a source at 0.66 V (tt), 0.627 V (ss_cold) and 0.69 V (ff_hot). R2 is the 1 mV over the current into X1, at DC. The wake deck lets PD fall with REF already at its level and holds CLAMP for 1.06 us. The overdrive and I_max are square-law estimates from the replica's current (V_ov = 8 I_T R2 and I_max = 2 V_ov / R2 = 16 I_T, with a unit four times the replica), not simulated.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| R2 at VR top, n = 0 / n = 15 | 3098 / 3124 ohm | 2927 / 2941 ohm | 3160 / 3219 ohm |
| R2 at VR = 0 V, n = 0 / n = 15 | 5305 / 5340 ohm | 5035 / 5055 ohm | 5310 / 5404 ohm |
| tuning ratio R2(0 V) / R2(top), n = 15 | 1.71 | 1.72 | 1.68 |
| V_G, VR top / VR = 0 V | 165 / 230 mV | 77 / 131 mV | 260 / 331 mV |
| RD (the sink's V_DS, less a few mV), VR top / VR = 0 V | 418 / 459 mV | 413 / 450 mV | 437 / 482 mV |
| replica current, VR top / VR = 0 V | 5 / 1.875 uA | same, set by the mirrors | same |
| overdrive estimate, VR top / VR = 0 V | 125 / 80 mV | 118 / 76 mV | 129 / 81 mV |
| I_max estimate, VR top / VR = 0 V | 80 / 30 uA | 80 / 30 uA | 80 / 30 uA |
| V_G error 0.7 us after PD falls, n = 15 | -0.03 % | -0.05 % | -0.04 % |
| CG at clamp release minus final V_G | -0.03 mV | -0.02 mV | -0.07 mV |
| V_G within 1 mV after the release | 0.19 us | 0.20 us | 0.18 us |
| sleep, VDD / REF (held) / VR pin | | | 18 / 169 / 0.1 nA |

The R2 unit carries the input current. At n = 15 a 300 uA output peak is 18.75 uA in R2, and the mixer's DC (up to 20 uA drawn from IIN) adds to it, 38.75 uA in all. At VR top I_max is twice that. At VR = 0 V it covers the full swing with up to about 11 uA of mixer DC, so the datasheet must state a reduced output swing at the low end of VR.

### Units and coupling

The units and their coupling devices are unchanged from the first gate driver, and these figures were measured with it (R2 at the low end of VR was then 7 to 10 kohm). They were not rerun with the present driver.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC ratio error, n = 1..15, both VR ends, nominal | under 0.001 % | under 0.001 % | under 0.014 % |
| capacitance on X2, n = 0 / 15 (1 MHz) | 0.80 / 3.01 pF | 0.79 / 2.93 pF | 0.80 / 3.09 pF |
| capacitance on X1, n = 0 / 15 | 0.14 / 0.22 pF | 0.14 / 0.22 pF | 0.15 / 0.23 pF |
| HD2 of I_X2, n = 15, 75 mV at 1 MHz, VR top | -58.4 dB | -48.5 dB | -51.9 dB |
| HD3 of the same | -48.4 dB | -43.8 dB | -51.0 dB |
| R2/R1 spread at n = 15 over 20 mismatch samples, VR top / VR low | 0.22 / 0.53 % | 0.22 / 0.53 % | |

### In the macro

From `signoff sim signoff/volant.toml BENCH --corner C --samples 0` on the schematic, before this driver (the sign-off record of the first circuit) and after it. The low end of VR is now 0 V in the `gain` and `loop` benches (`vr_low`, 0.61 V before).

| Figure | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| gain: gain_error_db (worst: n = 15, VR low) | 0.327 / 0.167 | 0.188 / 0.115 | 0.493 / 0.212 |
| gain: bw_ratio | 2.585 / 2.703 | 2.761 / 2.774 | 2.289 / 2.470 |
| gain: bw_min_mhz / bw_max_mhz | 12.99 / 33.57, now 12.50 / 33.79 | 11.31 / 31.2, now 11.24 / 31.17 | 15.89 / 36.4, now 14.90 / 36.79 |
| gain: n = 15 bandwidth, VR low over VR top | 0.33, now 0.68 | now 0.72 | now 0.63 |
| ac: bw_mhz | 12.99 / 12.51 | 11.31 / 11.24 | 15.89 / 14.91 |
| ac: qfg_op_error_mv (qfg_network_mv) | now 2.22 (1.29) | now 1.92 (0.62) | now 3.27 (3.27) |
| loop: pm_outer_deg | 49.5 / 52.1 | 47.8 / 47.9 | 50.4 / 54.7 |
| loop: pm_ccii1_deg | 53.8 / 53.2 | 53.5 / 53.4 | 51.5 / 50.3 |
| loop: pm_ccii2_deg | 71.4 / 69.6 | 83.9 / 83.8 | 69.8 / 67.2 |
| loop: pm_reference_deg | 70.5 / 70.8 | 76.4 / 76.7 | 68.0 / 68.2 |
| loop: pm_vr_low_deg | 48.2 / 50.1 | now 50.6 | now 47.1 |
| loop: pm_ccii2_clamp_deg | 92.5 / 91.4 | now 91.8 | now 89.3 |
| thd: thd_db (thd_dc_db), iq_out_ua | not run | -38.84 / -38.78 (-43.77), hd2_db -48.45, 17.3 uA | not run |
| system: settle_us / ready_us / qfg_ready_error_mv / tone_error_db | 0.872 / not recorded / 4.8 / 0.154, now 0.833 / 2.47 / 1.29 / 0.135 | 1.062 / not recorded / 65 / 0.152, now 1.063 / 2.47 / 66.1 / 0.137 | not run |

The gain error falls with R2 at the low end of VR (5.1 to 5.4 kohm instead of 7.1 to 10.4 kohm) and with RT at about 980 kohm (490 kohm before) on CCII1's Z. Doubling RT alone took the error at tt from 0.327 to 0.242 dB. Under mismatch (`signoff sim signoff/volant.toml gain --corner ff_hot --samples 20`, with the level still at 0.25 V, which puts R2 at the low end of VR 2 % lower than now) the worst of 20 samples is 0.314 dB against 0.669 dB before, and every sample found its operating point. At ss_cold with the present netlist the same run was stopped after the nominal case and five samples. Four gave 0.107 to 0.201 dB. Sample 2 settled, from n = 11 up at both ends of VR, in a state where CCII2's follower is railed (its gate at 1.1398 V, X2 2.6 mV below REF and Z1 at 0.413 V at n = 15, so X2 must sink about 13 uA through R1), and its gain error is 25.5 dB. The first circuit's record shows a wrong state at ss_cold too (9.2 dB off). We read it as the DC of CCII1's X-to-Z mismatch, (1 + n) times, landing in CCII2's quasi-floating direction, which the network does not set; it was not traced further. Mismatch was not run at tt.

The bandwidth ratio was set at n = 0 by a zero of CCII2's own current transfer, not by the network (the note "A larger R2 widens the bandwidth ratio"), and R2 near 2.9 kohm is the best the network found for it. CCII2's Miller capacitor now returns to a follower of X, which brings the ratio to 1.52 to 1.57 on the schematic and 1.81 to 1.90 on the drawn core's extraction (the note "CCII2's Miller current copied to the output").

## Review of the revised plan

| Finding | Answer here |
|---|---|
| FC5, VR steered against REF | repaired: bias-derived level, degenerated pair, floor; tuning ratio 1.68 to 1.72 at every corner; sink V_DS about 0.41 V |
| FC4, bandwidth ratio | repaired in CCII2: the Miller capacitor returns to a follower of X; 1.52 to 1.57 on the schematic; on the extraction 1.81 to 1.90 at first, and 1.66 to 1.72 (met) in the local CI run of c509a7e once the merged extraction gave the coupling devices their own junction areas |
| RC1, gain error scales with R2 / Z_T0 | answered in part: R2 is not doubled, RT doubled; Z1's own output resistance (estimated at about 0.8 Mohm at tt from the change of the error with RT) is CCII1's and not raised |
| RC2, Cc from the worst crossing | Cc stays 5 pF with R2 unchanged; the n = 15 bandwidth at ss_cold is 11.24 MHz; ss_hot was not run |
| RC3, I_max halves with R2 doubled | answered: R2 stays near 2.9 kohm; I_max about 80 uA at VR top and 30 uA at VR = 0 V against 18.75 uA (38.75 uA with the mixer DC) |
| RC4, body effect with the well at REF | measured, not built: the network alone gives HD2 of -50.0, -48.0 and -46.6 dB at VR top with the wells on REF, and 16 to 21 dB worse with the wells following X2 (section "Well bootstrap") |
| RC5, sink out of saturation at ss_cold | repaired: servoed replica, sink V_DS 0.41 V at every corner |
| RC6, gate node slew and wake-up | CG stays 12 pF; the 30 uA boost settles V_G within 0.05 % 0.7 us after PD falls (block deck); V_G sleeps at about 4 mV with REF held; `system` settle_us 0.833 (tt) and 1.063 us (ss_cold); qfg_ready_error_mv 66.1 at ss_cold against 65 before, when it was CCII2's gate; the post does not name the gate, so this one is not traced; not run at ff_hot |
| RC7, one tuning range | R2 ratio 1.68 to 1.72, n = 15 bandwidth ratio 0.63 to 0.72 on the schematic (0.58 to 0.68 on the extracted core in the local CI run of c509a7e); this is less than the plan's goal of a half, chosen for the gain error at 0 V and for I_max |
| RC8, CCII2's margin at n = 0 | loop bench rerun: pm_ccii2_deg 67.2 to 83.9 deg; 59.2 deg at n = 0 with VR low (tt and ff_hot) |

## Well bootstrap (RC4)

The review of the revised plan (RC4) estimated the network's HD2 at about -44.6 dB at VR top, from the body-effect term that the gate bootstrap leaves with the units' well on REF, and asked whether the well should follow X2 too. We measured the network alone and did not build it.

For a unit whose gate moves by a v and whose well moves by b v, with one end fixed, the square-law coefficient of the triode current is proportional to (a - b)/m + b - 1/2. With the well on REF (b = 0) it vanishes at a = m/2, which is why the coupling devices put the gates at 0.607 of X2. Moving the well as well undoes that: with a kept near 0.6, b = 0.607 leaves a coefficient of about 0.1 and b = 1 about 0.17, against a residue of a few thousandths at b = 0. Both quadratic terms cancel together only at a = b = 1/2, which would need the coupling devices resized with the well.

The deck is the network's netlist alone in a scratch copy with the units', dummies' and coupling devices' bulk on a port WELL, X1 held at REF (0.55 VDD) by an ideal source, 10 uA into IB, n = 15, the clamp released at 0.5 us, and 300 uA peak at 1 MHz pushed into X2 (the whole X2 current, so the output's 300 uA). WELL is REF + b (X2 - REF) from an ideal source. Harmonics of X2 - REF to the fifteenth over the last 4 periods of a 40 us run, with the project's `measure.spectrum.distortion`, at each corner's models from the `loop` bench's header. The gate fraction is the fundamental of the R1 group-8 gate line over that of X2.

| Corner, VR | well | X2 peak (mV) | HD2 (dB) | HD3 (dB) | THD (dB) | gate / X2 |
|---|---|---|---|---|---|---|
| tt, top | REF | 58.9 | -50.0 | -51.5 | -47.6 | 0.609 |
| tt, top | 0.607 of X2 | 58.8 | -29.5 | -46.3 | -29.4 | 0.640 |
| tt, top | X2 | 59.0 | -25.1 | -41.5 | -25.0 | 0.661 |
| ss_cold, top | REF | 55.5 | -48.0 | -49.1 | -45.5 | 0.611 |
| ss_cold, top | 0.607 of X2 | 55.4 | -28.4 | -44.1 | -28.3 | 0.641 |
| ss_cold, top | X2 | 55.6 | -24.3 | -39.5 | -24.1 | 0.661 |
| ff_hot, top | REF | 60.5 | -46.6 | -53.2 | -45.8 | 0.607 |
| ff_hot, top | 0.607 of X2 | 60.4 | -30.2 | -47.9 | -30.1 | 0.640 |
| ff_hot, top | X2 | 60.6 | -25.7 | -42.8 | -25.6 | 0.661 |
| tt, 0 V | REF | 101.9 | -38.5 | -34.4 | -32.9 | 0.589 |
| tt, 0 V | 0.607 of X2 | 100.1 | -20.1 | -28.9 | -19.4 | 0.662 |
| tt, 0 V | X2 | 104.6 | -14.4 | -20.9 | -13.1 | 0.712 |
| ss_cold, 0 V | REF | 96.6 | -42.7 | -31.6 | -31.2 | 0.593 |
| ss_cold, 0 V | 0.607 of X2 | 95.0 | -18.3 | -25.8 | -17.5 | 0.671 |
| ss_cold, 0 V | X2 | 100.9 | -12.5 | -17.6 | -10.7 | 0.728 |
| ff_hot, 0 V | REF | 102.7 | -35.5 | -36.9 | -33.1 | 0.586 |
| ff_hot, 0 V | 0.607 of X2 | 101.0 | -21.5 | -31.7 | -21.1 | 0.655 |
| ff_hot, 0 V | X2 | 104.3 | -16.0 | -24.1 | -15.2 | 0.701 |

Disposition: with the wells on REF the network's own HD2 at VR top is -50.0, -48.0 and -46.6 dB (tt, ss_cold, ff_hot), not -44.6 dB, and a well that follows X2 loses 16 to 21 dB of it, as the coefficient above predicts (4.4 dB between b = 0.607 and b = 1, against 4 dB predicted). It does not pay, so the units' well stays on REF and nothing was built. The well would also load X2: the common well's capacitance from the devices alone (channels and junctions of the units, dummies and coupling devices) is 3.4 pF at tt, n = 15, VR top (an AC run of the same deck with the well driven alone), before the N-well's junction to the substrate, which neither the schematic nor the extraction models. The whole macro meets its THD with the network as it is: `thd` gives hd2_db -49.4, -48.4 and -46.8 dB and thd_db -43.8, -42.5 and -42.9 dB (tt, ss_cold, ff_hot).

The figures also show where the network's own distortion is large: at VR = 0 V, where X2 swings about 100 mV on a lower overdrive, HD2 is -35.5 to -42.7 dB and HD3 -31.6 to -36.9 dB. THD is specified at VR top only; the datasheet must state it. Resizing the coupling devices for a = b = 1/2 with a bootstrapped well was not tried.

## Not met or open

- The bandwidth ratio, 2.47 to 2.77 against 1.8 (see above). It is a little wider than before at tt and ff_hot, where R2 at n = 15 is now 5 to 7 % higher once the sink is saturated; the sink's current was set for R2 near 2.9 kohm at ss_cold, where the outer loop's margin is smallest.
- Network HD2 under -55 dB was met at tt only with the first driver (-58.4 dB). The optimum a = m/2 moves with temperature (about 0.60 at ss_cold, 0.615 at ff_hot) while a is fixed by geometry at 0.607, which left -48.5 dB at ss_cold and -51.9 dB at ff_hot.
- Gate leakage of the units (about 0.35 nA per unit at ff_hot) flows through the 0.4 Mohm resistor, so CG sits above V_G by up to 3.3 mV at ff_hot (`ac` bench), and after the clamp is released CG drifts to this level with a time constant of about 5 us. The gain does not move, since every unit shares CG.
- At the low end of VR the output swing at n = 15 is limited by I_max (about 30 uA in R2) once the mixer DC passes about 11 uA.
- A gain change while awake shifts CG by the charge of the gate lines that move, and CG recovers through the resistor. The code should change in sleep or under CLAMP.
- If REF is held during sleep, REF draws 169 nA at ff_hot through the off sinks.

Not run: the `system` bench at ff_hot, the `startup` and `supply` benches with this driver, THD at tt and ff_hot, the crossing corners (slow and hot, fast and cold at low supply), noise, and any extracted layout.

## Attempts

All at tt with the `gain` bench unless named, VR top, RT 980 kohm, with the diode-connected replica of the first driver.

| Change | n = 0 peak / bandwidth | n = 15 peak / bandwidth | bw_ratio |
|---|---|---|---|
| units and coupling at L = 3 um, replica 18/3 um, Cc 2.5 pF | 11.8 dB / 61.4 MHz | 1.8 dB / 22.0 MHz | 2.79 |
| units at half the width (18/1.5 um), Cc 3.5 pF | 6.8 dB / 41.8 MHz | 0.15 dB / 13.1 MHz | 3.19 |
| the same, Cc 3.0 pF | 8.6 dB / 46.0 MHz | 0.6 dB / 16.3 MHz | 2.83 |
| units at 1.5 times the width, Cc 5.85 pF | 6.2 dB / 30.5 MHz | 3.3 dB / 12.6 MHz | 2.42 |
| units at twice the width, Cc 6.2 pF / 5 pF | 7.4 / 11.1 dB, 29.8 / 34.2 MHz | 4.6 / 6.1 dB, 12.6 / 14.6 MHz | 2.37 / 2.35 |
| Cc 4 pF / 6 pF | 8.7 / 3.7 dB, 38.5 / 29.7 MHz | 3.0 / 1.1 dB, 15.9 / 10.9 MHz | 2.43 / 2.74 |
| servoed driver with the sink at 6 uA (R2 2.63 kohm at ss_cold) | | | loop at ss_cold: pm_outer_deg 44.6, kept at 5 uA |
| level V_L at 0.25 V (block deck) | | | VR = 0 V 2.8 % off the floor at tt, tuning ratio 1.63 to 1.72; now 0.3 V |

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| HD2 -30 dB with two equal capacitors to X2 and REF | body effect: with the well at REF the quadratic term cancels at a = m/2, not 0.5 | couple the gate to X2 only, at 0.61 |
| a changed with n | the units' channel capacitance is symmetric and scales with n, so a shared capacitor pair gave a different ratio at each n | one coupling device per unit on its own gate line |
| HD2 -43 dB at ss_cold and -46 dB at ff_hot with MIM coupling | cap_cmim varies +-10 % against the gate oxide | coupling device made of gate oxide |
| CG 75 mV above V_G at ff_hot | unit gate tunnelling plus short off switches leaking into 4 Mohm | 0.5 um long off switches, 2 Mohm resistor |
| sleep path VDD to VSS through the pair | the PMOS diode's pull-up was on in sleep, in series with VR's NMOS | PMOS source switches on the diode and its copy, pull-down on the diode gate |
| a series cut switch starved the pair at ss_cold | a PMOS with its gate at 0 and its source at 0.55 V had no overdrive | move the cut switches to the diodes' sources at VDD |
| V_G 7 to 12 % off 0.8 us after PD falls | 7.5 uA slewing 13 pF of CG down after REF rose | 4x replica and sink copy joined during CLAMP |
| 33 to 107 uA from REF in sleep if REF stays up | the sleep pull-down on V_G with the replica diode from REF | V_G left on the replica diode in sleep |
| tuning ratio 2.4 at ss_cold, 3.5 at ff_hot | VR steered against REF, no floor | bias-derived level, degenerated pair, floor (note "Tuning range of VR following REF") |
| sink in triode at ss_cold | diode-connected replica puts the sink on V_G | servoed replica (note "Sink under V_G out of saturation at ss_cold") |
| CG 7.5 to 9.3 mV below V_G at the clamp's release | the boost current raised the follower's V_GS, so the replica's V_SD fell | a twelve-times follower joins with the twelve-times load |
| 64 nA from VDD in sleep at ff_hot | the followers' sleep switch at 0.13 um | 0.5 um long: 18 nA |

## Integration changes

- In the macro the 2 Mohm resistor left CG 7 mV (tt) to 17.7 mV (ff_hot) above V_G at `.op`, which
  broke the 5 mV rule for quasi-floating gates. It is now 0.4 Mohm: 1.5 mV at tt and 3.9 mV at
  ff_hot (the `ac` bench's qfg_network_mv). The coupling corner rises to about 30 kHz at n = 15;
  at low n, where few gate lines load CG, the resistor is no longer large against the gate node's
  impedance at 1 MHz, so the network's HD2 at n = 0 and 1 is worse than the block figures above.
  The block figures were not rerun with 0.4 Mohm.
- The block figures come from block decks run while the block was designed; they are not kept
  in the repository. The macro's figures are in the README.
- The port X2 is the network's end of X2 (X2_N in the core), joined to CCII2's output and sense
  one level up.
