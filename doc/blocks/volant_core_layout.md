# volant_core layout

The drawn core is CCII2 with the feedback network, the subcircuit `volant_core`. It is drawn by one KLayout script, `layout/volant_core.py`, from the kit's PCells (SG13_dev: pmos, nmos, cmim, rppd, rsil, rhigh, ntap1, ptap1). `make layout` runs it and writes `build/layout/volant_core.gds` together with the schematic that LVS compares it with. The script reads every device's model, W, L and finger count from `ip/volant_core.spice`, `ip/volant_ccii2.spice` and `ip/volant_feedback.spice`, so a resize there needs no edit in the script. Placement, the grouping into rows and the order of tracks are written out in the script as explicit coordinates and lists. If a device is added to a netlist, or a finger count no longer splits into the units drawn, the script stops and names the device.

![volant_core layout](../volant_core.png)

## How it is built

Devices stand in rows on a common baseline, with a wiring channel over each row. A transistor's even diffusion columns join a Metal1 bar under it, its odd columns a bar over it, and its gate fingers a poly strap whose contact sits to its left. Each of these three terminals leaves by a Metal2 stub straight up into the channel, where each net has one Metal3 track. Nets that leave their row, every port and every capacitor plate get a Metal4 trunk in the strip at the core's left edge, and the tracks run left to them. Metal5 and TopMetal1 carry only the MIM capacitors and their straps, which may therefore cross the rows. The script keeps a list of what it has drawn on Metal2 to Metal5 and stops on any two nets that come closer than the spacing rule.

Every run of like devices in one row is a group with its own tie strip under it: a ptap1 strip for NMOS, an ntap1 strip (1 um wide, as NBL.a needs) in an N-well over the whole group for PMOS. The well steps down to each part's own height (each part's piece runs on to the next part), which keeps a well on a signal node, CCII2's HM, small. The strip keeps every diffusion well inside the latch-up distance and ends in a stub to the group's body net.

## Placement

| Row (bottom to top) | Contents |
|---|---|
| units | the CG resistor XRL (12 segments), the CG clamp and its dummies, the gate-line switches, then the unit array in its REF well |
| coupling | the coupling devices XK over their units, then the replica XMPR in the same well |
| gate driver | NMOS: the bias input XMNB, XMNT and its pull-downs, the sink diode XMND and sink XMNS with their switch copies, the follower XMF and its load XMNP, the wake boost XMNB4, XMNBW and XMFB, the decode NMOS; PMOS in the VDD well: the bias copies XMPB, XMPT, XMPF, XMPL with their switches, the followers' sleep cut XMPFS and XMPFB, the decode PMOS; then the degenerated pair XMPA and XMPV in a well of its own on TAILS |
| resistors | CCII2's holding element XMH, XMHA, XMHB and XMHM in its own well on HM, next to the trunks; its follower XMHF, XMHS, XMHT and HG's clamp XMCG; then CCII2's XRNC, XRTB, XRM and XRPW and the gate driver's XRL2, XRSA and XRSV, all in straight segments |
| CCII2 sinks | XMN1 and XMN2, the IB diode XMB, XMC1 and XMC2 |
| CCII2 cascodes | XMCN1 and XMCN2, the error amplifier pair XM1 and XM2, the cascode and tail bias, the QFG clamp XMCL and XMCD, the sleep switches |
| CCII2 tail | XMT in 8 parts of 28 fingers |
| CCII2 PMOS | the mirror load XML1 and XML2 with the PMOS bias (XMPC, XMPC2, XMPC3, the wide-swing cascode unit XMPW) and sleep switches, then XMP1 and XMP2, then XMCP1 and XMCP2 |

The three 4 pF capacitors, XCB (C_bat), XCM (Miller) and the gate driver's XCRD (the replica's dominant pole), stand in one row beside the resistor and sink rows. CCII2's holding capacitors XCHG, XCH1, XCH2 and XCHF stand in a row over them, beside the cascode row and under the tail row. In each row of capacitors the first bottom plate goes straight left on Metal5, each further one drops to a strap 3 um lower than the last, and each top plate rises on TopMetal1 to a strap 3 um higher than the last, so no two straps cross. The holding capacitors' straps are 1 um wide, HG's is the one straight from XCHG's middle, and HF's, the highest, stands 4 um clear of HM's under it.

The holding element's nodes are small (HF has only XCHF's 20 fF to IB), so its devices keep HG, HF and HV in the resistor row's channel, where HG's track lies beside HM's and HF's between IB2 and VSS. HG's trunk stands beside HM's and HF's beside IB2's.

The gate lines LR and L0 to L3 and the node CG never leave the units' channel: the coupling devices' gates drop into it, and the line switches, the clamp and XRL sit at the unit row's end. X2_N has a single track there, between the lines and CG, which both follow it, and the coupling devices' diffusions drop to it as well. Their capacitance to ground lowers the fraction of X2's swing that the units' gates follow (the note "Units' gates following X2 too little on the drawn core").

## Matching

Each unit is drawn as two halves of two fingers, and the halves stand in one row in this order, with the end dummies at both ends:

    D1 15 7 14 3 13 6 12 1 11 5 10 2 9 4 8 0 | 0 8 4 9 2 10 5 11 1 12 6 13 3 14 7 15 D2

Unit 0 (R2) holds the two middle places. Every other unit puts one half at the same distance on either side of the centre, so each unit, and each gain group (1: unit 1, 2: units 2 and 3, 4: units 4 to 7, 8: units 8 to 15), has its centroid on R2's. All units, their coupling devices and the replica XMPR share one N-well on REF. Each coupling device is drawn as two one-finger halves, each placed over the unit half of the same unit, so a line's coupling follows its units along the row.

The matched pairs of CCII2 are interdigitated in common-centroid order (A and B are the two devices):

| Pair | Units | Order |
|---|---|---|
| XM1, XM2 (error amplifier) | 1 finger | ABBAAB BAABBA |
| XML1, XML2 (mirror load) | 2 fingers | ABBAAB BAABBA |
| XMN1, XMN2 (sinks) | 11 fingers | ABBA ABBA |
| XMCN1, XMCN2 (sink cascodes) | 11 fingers | ABBA |
| XMP1, XMP2 (main PMOS) | 2 fingers | A BB AA BB A |
| XMCP1, XMCP2 (PMOS cascodes) | 2 fingers | A BB AA BB A |

XMP1 and XMCP1 have their bodies on VDD and XMP2 and XMCP2 on VDDO, so each run of like units in those two rows has its own well and tie.

## Ports

Every port of `volant_core` is a labelled Metal4 trunk (label and pin on 50/25 and 50/2) at the core's left edge: VDD, VSS, VDDO, REF, IOUT, X2, X2_S, X2_N, X1, Y2, VR, G0 to G3, IB2, IB3, PD, PDB, CLAMP and CLAMPB. X2 (CCII2's output), X2_S (its sense input) and X2_N (the network's end of R1 and R2) are three separate nets in the core, each in one piece, and the level above joins them. They are therefore three ports and need no `joined` entry, which is for one port drawn in several pieces.

## Results

`make layout`, then `signoff run signoff/volant_core.toml` (its own configuration, kind analog, the corners tt, ss_cold and ff_hot). Its rows use the bench `benches/core_gain.sp`: the core alone at n = 15 with VR at VDD, REF at 0.55 VDD through 20 ohm, X1 on REF, Y2 driven through 1 kohm, both bias currents from sources and the specification's load.

| Check or figure | Result |
|---|---|
| DRC, the kit's KLayout decks (main and maximal, density and antenna rules not run) | no violation |
| LVS, Magic and netgen | 154 devices and 21 ports match |
| Area | 86,465 um2 (376 x 230 um) |
| gate_coupling: R2's gate line over X2, both against REF, 1 MHz | 0.6058 (ff_hot), 0.6060 (tt), 0.6062 (ss_cold); limits 0.602 to 0.618 |
| operating_point: CCII2's QFG and CG from their bias levels | 0.61 mV (ss_cold), 1.24 mV (tt), 3.09 mV (ff_hot); limit 5 mV |

SIGNOFF PASS (lock, pex, drc, lvs and spec passed; lef, rebuilt, goals and faults not applicable; mismatch not simulated). The schematic's gate coupling was not rerun on the present netlists.

The gate-coupling row is the core's figure that the layout moves: line capacitance to ground lowers it. The units' gates must follow X2 by m/2 (about 0.61) to cancel the network's second harmonic. That harmonic scales with the distance from m/2 and is -32 dB at a = 0.5 with 75 mV on X2, so the plan's budget of -55 dB for the network allows 0.008 either side.

The bench also prints, without a row, the core's current gain IOUT / I(R2) against 1 + n: -0.010 (ff_hot) to -0.012 dB at 100 kHz, and +0.71 (ff_hot), +0.84 (tt) and +0.90 dB (ss_cold) at 10 MHz, where the current into X2's own capacitance reaches IOUT but not R2. X2 sits 2.7 (ss_cold) to 7.1 mV (ff_hot) above Y2.

It prints as well, without a row, how CCII2's holding element follows the signal at 1 MHz, all against IB: HM over QFG (0.5 wanted), HG over HM (1 wanted), HF over HM (0 wanted) and XMH's V_SG swing over QFG's. The same circuit with the schematic core (the three netlists with their estimated loads) gave the last column: a deck at tt derived from the one that signoff wrote for the bench (its header and circuit, the three netlists in place of the extraction, and a control section printing these ratios), run once with ngspice outside sign-off.

| Ratio at 1 MHz | ss_cold | tt | ff_hot | tt, schematic core |
|---|---|---|---|---|
| HM / QFG | 0.421 | 0.415 | 0.408 | 0.490 |
| HG / HM | 0.930 | 0.925 | 0.920 | 0.988 |
| HF / HM | 0.112 | 0.115 | 0.118 | 0.009 |
| V_SG of XMH / QFG | 0.034 | 0.034 | 0.036 | 0.023 |

The first drawing of the holding element (its well last in the resistor row, XCHG's HG strap between two IB straps, 2 um straps, one well rectangle) gave 0.398, 0.860, 0.458 and 0.057 at tt; the order of tracks, trunks and straps above and the stepped wells brought these to the table's figures (the note "Holding element's nodes loaded by the drawing").

The figures below were taken on the previous drawing, with the first circuit's CCII2 holding chain and gate driver, and have not been rerun on the present one. The closed-loop bandwidth on the extracted core was also run with ngspice outside sign-off: the `ac` deck that `signoff sim signoff/volant.toml ac` writes, with the extracted `volant_core` in place of the schematic one. It gave 12.71 MHz (tt), 11.07 MHz (ss_cold) and 15.34 MHz (ff_hot) at n = 15, against 12.99, 11.31 and 15.89 MHz with the schematic core and its estimated wire loads. At n = 0 the same deck at tt gave 45.0 MHz with 7.5 dB of peaking at 20 MHz, against 33.5 MHz and 5.9 dB on the schematic, so the extraction lowers the outer loop's margin at n = 0 and widens the bandwidth ratio. Removing the extracted capacitors of X2_N alone brings n = 0 back to 37.9 MHz (the note "Wider n = 0 bandwidth on the extracted core"). The `gain` deck, rerun the same way, gave these figures:

| Figure | tt | ff_hot | tt, schematic core |
|---|---|---|---|
| gain error, worst of 16 settings and both ends of VR | 0.327 dB | 0.493 dB | 0.327 dB |
| bandwidth ratio, VR at the top | 3.62 | 3.39 | 2.58 |
| lowest and highest bandwidth | 12.70, 46.0 MHz | 15.34, 52.0 MHz | 12.99, 33.6 MHz |

At ss_cold the drawing before the last change to X2_N's track gave 0.188 dB and 3.39. None of these are sign-off figures: `signoff/volant.toml` still simulates the schematic core.

## Notes for the netlists

LVS compares the layout with the three netlists less their estimated wire loads (the `Cw_` lines), which are ideal capacitors that no layout can hold. `make layout` writes that copy to `build/layout/volant_core.spice`. The extraction holds about 3.9 pF of wiring in all, against about 0.2 pF of estimates, because Magic also counts the Metal1-to-gate coupling inside each device. The largest signal nets are X2_N (361 fF against 30 fF estimated, mostly to the gate lines and REF), the gate line L3 (246 against 15), CCII2's TB (214 against 5), QFG (190 against 5), FOOT (188 against 5), TAIL (165 against 5), G (162 against 10), the replica's RD (128 against 3) and the gate driver's VG (120 against 10).

The holding element's small nodes carry much more wiring than their estimates (HM 117 fF against 5, HG 84 against 2, HF 64 against 2), and no row of `signoff/volant_core.toml` holds them to a limit. HM has about 37 fF to VSS (mostly its own well) and 20 fF to QFG besides XCH1 and XCH2, so it sits at 0.41 to 0.42 of QFG's swing instead of the mean; HG has 25 fF to VSS and 12 fF to IB2 against XCHG's 500 fF; HF has 26 fF to VSS and 12 fF to IB2 beside XCHF's 20 fF, and still follows a tenth of HM. XMH's V_SG therefore swings about 1.5 times as much as on the schematic. Whether that moves CCII2's distortion has not been simulated here. The netlist, not the drawing, can close the rest: XCH2 smaller by the extracted load on HM's IB side (roughly 90 fF less, from the ratios above, to be checked by simulation), and larger XCHG and XCHF.

## Junction areas of devices whose drain and source are one net

`make extraction` takes Magic's netlist of the drawn core and merges each device's fingers into one device (`layout/merge_fingers.py`). The extraction gives every finger the area and perimeter of its drain and of its source diffusion, except the 43 fingers whose drain and source are the same net: the 32 coupling-device fingers on X2_N, the 8 fingers of the unit row's end dummies on REF (drain, source and well all REF) and the three clamp dummies XMCD, XMCD1 and XMCD2 on QFG, CG and VG. Magic makes such a finger one terminal over both edges of its gate and writes the area and perimeter of one of its two diffusion strips on the drain. On the source it writes 0 (38 fingers) or, on the first such finger of each net (5 fingers), the net's whole Metal1 area and perimeter, which is no junction: 223 um2 and 2556 um on X2_N, 398 um2 and 1674 um on REF, 4.2, 5.3 and 22.2 um2 on QFG, CG and VG. A source of 0 makes the kit's model replace both ends with its own defaults, which for a one-finger device are one end strip (W x 0.34 um) on each end.

The coupling devices and the clamp dummies are drawn as parts of one finger, whose two diffusion strips are end strips of the same size (each coupling finger: two strips of 7.1 x 0.34 um, 2.414 um2 and 14.88 um each, counted on the drawing for all 32). So the merged device takes the drain's figure on both ends and drops the source's. The end dummies are parts of four fingers, whose inner strips are shared, so there the same rule is only near the drawing. The total is then the finger's two strips: for the 24 coupling fingers that had a source of 0 this is what the kit's defaults gave, and the change is on the first coupling group of X2_N (the 8 fingers on L2), which loses 204 um2 and 2437 um of junction perimeter to REF that it did not have, and on the clamp dummies' QFG, CG and VG. The end dummies' junctions lie between REF and REF and carry no signal. A merged device with 0 on any end, or a finger on one net with nothing on its drain, stops the merge.

`signoff sim signoff/volant.toml ac --corner tt --samples 0` on this drawing, with the merge of commit 0b68bab (before) and of commit 9a52732 (after), n = 15, VR at the top:

| Figure | tt | tt, -40 C | tt, 85 C |
|---|---|---|---|
| bw_mhz, before | 12.928 | 15.302 | 11.438 |
| bw_mhz, after | 12.911 | 15.280 | 11.419 |
| gain_db, before and after | 23.969 | 23.998 | 23.941 |
| qfg_op_error_mv, before and after | 1.214 | 1.071 | 1.401 |

The corrected X2_N group alone, with the clamp dummies left as before, gave 12.901 MHz at tt: the bandwidth moves by less than 0.3%. The other benches and corners were not rerun with this change.
