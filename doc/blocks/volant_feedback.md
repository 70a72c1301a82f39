# volant_feedback

The feedback network sets the current gain 1 + n and, through R2, the closed-loop bandwidth. It follows the transistorized network of "Low-Power Class-AB CMOS Voltage Feedback Current Operational Amplifier with Tunable Gain and Bandwidth" (Section III-C, Fig. 6): matched triode PMOS units replace R1 and R2, so the gain depends only on how many units are on and the bandwidth on their common gate voltage.

## How it works

Sixteen identical PMOS units (W/L = 36/1.5 um, four fingers) sit in one N-well at REF. Unit 0 is R2 from X1 to X2. Units 1 to 15 form R1 from X2 to REF in binary groups of 1, 2, 4 and 8. A group that is on has its gate line on the common gate node CG, and a group that is off has its gate line on VDD. Each unit therefore sees the same source, drain, gate and well voltages as R2, so R2/R1 = n holds even where the units are not linear. Two off units at REF are the end dummies.

The gate driver sets the units' overdrive with a current, not with VDD or a threshold. IB (10 uA into the pin) feeds an NMOS diode, and a copy of it is the tail of an NMOS pair with VR on one gate and REF on the other. The VR side feeds a PMOS diode, a 3/4 copy of which feeds the sink diode, so the sink draws 7.5 uA from the replica when VR is well above REF. The replica is one unit finger (9/1.5 um), diode-connected with its source and well on REF, so its V_SG is the units' V_SG at the same current density as a quarter unit. As VR falls through REF the pair steers the current to the dump and R2 rises. At VR = VDD all of the tail current reaches the sink at every corner, and R2 at n = 15 stays at 2.96 to 3.00 kohm over the three corners because the overdrive tracks the mobility.

CG takes its DC from V_G through a 0.4 Mohm rhigh resistor (2 Mohm in the block benches below). Its AC comes from the units' own channels and from one coupling device per unit (a PMOS of 14.2/1.5 um with source and drain on X2, in the same well) on every gate line. With the well fixed at REF, the triode current is I = beta (V_ov v + a v^2 - (m/2) v^2) for a gate that moves by a v, where m (about 1.2) is the slope factor. Holding the gate at the channel midpoint (a = 0.5) leaves the body-effect term, which we measured at -32 dB HD2 at 75 mV. The gate must move by a = m/2, about 0.61 of the X2 swing. Because the coupling device is one per unit and rides on the same line, a is the same at every n (0.607 to 0.608 at n = 15 in all three corners), and since it is gate oxide like the units it tracks them over process, which MIM capacitors did not.

When CLAMP = 1, an NMOS switch with half-size dummies ties CG to V_G. During the clamp a 4x copy of the replica and sink joins V_G, so V_G and the 12 pF of CG settle from either side in about 0.4 us. The copy's sink is gated at its source, and the main sink and the sink diode have matching always-on source switches so that the copy runs at the same current density. When CLAMP falls the copy drops out.

## Sleep

PD = 1 opens the PMOS source switches of the turn-around diode and its copy and the dump path, and pulls IB, the PMOS diode gate and the sink gate to VSS. The gain decode (NOR with PD, then an inverter) forces every gate line onto CG in sleep, so no line sits at VDD behind an off NMOS. V_G has no pull-down and rests on the replica diode, so it follows REF. If REF is still driven in sleep it then draws only the off sinks' leakage (1.05 uA at ff_hot) instead of the replica's full current. The only NMOS left off between VDD and VSS are the four decode inverters (0.3/0.13 um, chosen because at ff_hot they leak 0.5 nA against 4.7 nA for 0.15/2 um).

## Ports

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 1.14 to 1.26 V | supply |
| X1 | REF (virtual ground) | R2 end at CCII1's X |
| X2 | REF +- 150 mV, plus DC up to 160 uA x R1//R2 | driven by CCII2's X |
| REF | 0.63 to 0.69 V | R1 return, N-well, replica source |
| VR | VR_low = 0.61 V to VDD | bandwidth tuning |
| G0..G3 | CMOS | gain code, n = binary value |
| IB | 0.43 to 0.52 V | 10 uA into the pin from the bias block |
| PD, CLAMP, CLAMPB | CMOS | sleep and clamp |
| PDB | CMOS | not used inside, kept for the common port list |

## Sizes

| Device | Size | Reason |
|---|---|---|
| unit | 36/1.5 um, 54 um2 | 2.2 mV um / sqrt(54 um2) = 0.30 mV, which is 0.5 % of a 60 mV overdrive (1.5 % at 3 sigma) |
| coupling device | 14.2/1.5 um | gate at 0.607 of X2 at n = 15 |
| replica | 9/1.5 um | one unit finger at 7.5 uA gives 0.12 V overdrive at ss_cold |
| sink pair | 20/1 um | weak inversion, so that it saturates near 0.1 V |
| steering pair | 10/0.5 um | weak inversion, so that TAIL stays 60 mV above V_dsat at ss_cold and VR_low |
| rhigh | 0.5/147 um, 0.4 Mohm | gate leakage drops under 5 mV at ff_hot; 2 Mohm left 17.7 mV |

A unit's gate capacitance is 0.55 pF (Cgs = Cgd = 0.26 pF, tt, VR top), and a coupling device adds 0.22 pF, so CG carries 12.3 pF at n = 15.

## Results

All figures below are from ngspice block benches on the schematic with estimated wire loads. X1 is held at REF by a 0 V source, and X2 is driven by a source. IB comes from an ideal 10 uA source, and REF from a source (with 25 ohm in the wake bench). Benches: `op`, `vr` (DC sweep of VR), `ratio` (AC, all 16 codes), `capx1`, `hd2` (1 MHz transient, FFT over three periods), `sleep`, `wake`, `mc` (20 seeded mismatch samples).

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| R2 at VR = VDD, n = 0 / n = 15 | 2843 / 2964 ohm | 2911 / 2982 ohm | 2741 / 2999 ohm | ratio |
| R2 at VR = 0.61 V, n = 0 / n = 15 | 8640 / 8892 ohm | 6982 / 7109 ohm | 9510 / 10435 ohm | ratio |
| unit overdrive g / (dg/dV_SG), VR top, n = 15 | 0.151 V | 0.119 V | 0.173 V | op |
| V_G, VR top | 0.151 V | 0.079 V | 0.234 V | op |
| sink current, V_DS against V_dsat | 7.07 uA, 151 / 118 mV | 5.58 uA, 78 / 93 mV (triode) | 8.55 uA, 233 / 140 mV | op |
| VR where overdrive reaches 60 mV | 0.59 V | 0.61 V | 0.57 V | vr |
| R2(VDD) / R2(0.61 V), n = 15 | 0.33 | 0.42 | 0.29 | vr |
| DC ratio error, n = 1..15, both VR ends, nominal | under 0.001 % | under 0.001 % | under 0.014 % | ratio |
| I_X2/I_X1 against 1 + n at 100 kHz, worst n, VR top / VR_low | 0.04 % / 0.08 % | 0.03 % / 0.07 % | 0.04 % / 0.09 % | ratio |
| I_X2/I_X1 at 10 MHz, VR top, n = 0 / 15 | +1.2 %, 7.4 deg / +0.06 %, 1.3 deg | +1.2 %, 7.6 deg / +0.05 %, 1.3 deg | +1.2 %, 7.2 deg / +0.07 %, 1.4 deg | ratio |
| capacitance on X2, n = 0 / 15 (1 MHz) | 0.80 / 3.01 pF | 0.79 / 2.93 pF | 0.80 / 3.09 pF | ratio |
| capacitance on X1, n = 0 / 15 | 0.14 / 0.22 pF | 0.14 / 0.22 pF | 0.15 / 0.23 pF | capx1 |
| HD2 of I_X2, n = 15, 75 mV at 1 MHz, VR top | -58.4 dB | -48.5 dB | -51.9 dB | hd2 |
| HD3 of the same | -48.4 dB | -43.8 dB | -51.0 dB | hd2 |
| quiescent (VDD + REF, IB excluded) | 18.1 + 7.1 uA | | | op |
| sleep, VDD / VR pin / PD pin | | | 14.6 / 18.2 / 0.3 nA | sleep |
| V_G error 0.8 us after PD falls, n = 15 | -0.42 % | -0.60 % | -0.33 % | wake |
| CG at clamp release minus final V_G | -0.63 mV | -0.47 mV | -0.76 mV | wake |

At 10 MHz the ratio I_X2/I_X1 includes the current that charges the network's capacitance on X2, which CCII2 mirrors to the output like the resistive current. At VR_low and n = 0 it reaches 6 to 10 % and 17 to 23 deg, which the outer loop sees as a zero near 1/(2 pi R2 C_X2).

Under mismatch (`mc`, 20 seeded samples of the kit's mismatch models, R2/R1 against n) the standard deviation of the ratio error is as follows. R2/R1 at n = 15 is set mostly by the single R2 unit, so it shows the unit's own spread.

| Case | n = 1 | n = 15 | worst sample, any n |
|---|---|---|---|
| tt, VR = VDD | 0.30 % | 0.22 % | 0.65 % |
| tt, VR = 0.61 V (overdrive 71 mV) | 0.68 % | 0.53 % | 1.59 % |
| ss_cold, VR = VDD | 0.33 % | 0.22 % | 0.92 % |
| ss_cold, VR = 0.61 V (overdrive 64 mV) | 0.75 % | 0.53 % | 1.54 % |

Other cases from `hd2` at tt, n = 15: with 35 mV of DC on X2 (the mixer DC at n = 15) HD2 is -39.9 dB, because the DC bias splits the channel capacitance unevenly and a rises to 0.643. At n = 0 with 66 mV (the largest input swing) it is -38 dB, and at n = 1 -43 dB, because the 2 Mohm resistor is no longer small against the few picofarads on CG at 1 MHz. At ss_cold with 150 mV HD2 is -45.8 dB and HD3 -29.9 dB. At VR_low with 75 mV the units are close to saturation (HD2 -34 dB, HD3 -36 dB), so the full output swing needs VR near the top.

## Not met or open

- Network HD2 under -55 dB is met at tt only (-58.4 dB). The optimum a = m/2 moves with temperature (about 0.60 at ss_cold, 0.615 at ff_hot) while a is fixed by geometry at 0.607, which leaves -48.5 dB at ss_cold and -51.9 dB at ff_hot. The outer loop suppresses this further; a trimmable or temperature-tracking coupling ratio is the next step.
- Gate leakage of the units (about 0.35 nA per unit at ff_hot) flows through the 2 Mohm resistor, so CG sits above V_G by 6.9 mV at tt and 17.4 mV at ff_hot at n = 15, and by much less at n = 0. R2 therefore rises with n by 4 % at tt and 9 % at ff_hot, and after the clamp is released CG drifts to this level with a time constant of about 25 us. The gain does not move, since every unit shares CG. The 10 mV rule for quasi-floating gates is missed at ff_hot.
- V_G at ss_cold is 79 mV, and the sink is just out of saturation (V_DS 78 mV against V_dsat 93 mV). The overdrive at VR top is still 0.119 V.
- At VR_low a unit's spread is about 1.6 % at 3 sigma (0.53 % from 20 samples at n = 15), at the 1.5 % target within the sampling error of 20 samples. R2/R1 at n = 1 holds two such units and reaches 2.2 % at 3 sigma.
- A gain change while awake shifts CG by the charge of the gate lines that move, and CG recovers through the resistor (tens of microseconds). The code should change in sleep or under CLAMP.
- VR tunes R2 over about 0.6 to 0.8 V, and above that R2 is flat. The range follows REF, since REF is the fixed side of the pair.
- If REF is held during sleep, REF leaks 1.05 uA at ff_hot through the off sinks.

Not run yet: the network inside the loop with the conveyors, the crossing corners (slow and hot, fast and cold at low supply), mismatch at ff_hot, noise, and any extracted layout. The block benches are scratch decks outside `benches/`.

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

## Integration changes

- In the macro the 2 Mohm resistor left CG 7 mV (tt) to 17.7 mV (ff_hot) above V_G at `.op`, which
  broke the 5 mV rule for quasi-floating gates. It is now 0.4 Mohm: 1.5 mV at tt and 3.9 mV at
  ff_hot (the `ac` bench's qfg_network_mv). The coupling corner rises to about 30 kHz at n = 15;
  at low n, where few gate lines load CG, the resistor is no longer large against the gate node's
  impedance at 1 MHz, so the network's HD2 at n = 0 and 1 is worse than the block figures below.
  The block figures were not rerun with 0.4 Mohm.
- The block figures come from block benches run while the block was designed; they are not kept
  in the repository. The macro's figures are in the README.
