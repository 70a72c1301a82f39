Design review
=============

The plan was reviewed twice before circuits were drawn, each time by reading the specification
and the plan and working failing cases through as first-order calculations written in the review. The first circuit was then reviewed, and
the plan's revision after it was reviewed again before it was built. The tables keep every case
that failed, the fix taken, and the bench that shows it closed. Every figure in the column
"Covered by, and now" is from the local ``.ci/run`` of 6c3d8ed (2026-12-24), on the drawn core's extraction
with the other blocks on their schematics, and names its corner; a figure from any other run
names that run. The last table, the review of the drawn core, gives each finding's state in the
same run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and now
   * - DR1
     - 10 uA pushed into IIN at n = 15 needs X2 to sink 160 uA through quasi-floating NMOS that
       carry only their bias.
     - critical
     - Mixer DC is drawn out of IIN, so X2 and Z2 source it through the driven PMOS; REF's buffer
       sinks R1's DC through a driven NMOS. The port table limits the DC.
     - ``system`` (10 uA drawn): at ff_hot active point -161.2 uA and settle_us 1.03, met; no
       value at tt and ss_cold: the system run stopped at tt (0.080 us) and ss_cold (0.104 us), "timestep too small" at IREF (signoff/pending, whole_circuit_stops);
       ``thd`` thd_dc_db -44.3, -42.6 and -46.8 dB, met.
   * - DR2
     - The sequencer's clock switches in sleep: 3.5 to 4.3 uA at ff_hot.
     - major
     - CLK passes a kit gate forced by PD, then a clock buffer, ahead of every flop; the flops
       are held in reset.
     - ``supply`` sleep_ua at ff_hot: 1.52 uA, met.
   * - DR3
     - Bandwidth under 10 MHz at ss_cold from a threshold-set unit overdrive.
     - major
     - The replica takes a bias-derived current delivered whole at VR = VDD, so the overdrive is
       the same at every corner.
     - ``ac`` bw_mhz at each corner's process and supply, -40 and 85 C: 15.3 and 11.4 MHz (tt),
       11.5 and 8.85 (ss_cold), 20.9 and 15.1 (ff_hot): missed at ss, 85 C
       (the review of the drawn core, CR1; signoff/pending).
   * - DR4
     - VR_low on the NMOS threshold collapses the replica current and the loop gain.
     - major
     - VR steers a share of a bias current; VR_low (0.61 V) is where the overdrive falls to 60 mV
       at the worst corner; units are 54 um2.
     - ``gain`` at both VR ends: 0.159 (tt), 0.108 (ss_cold),
       0.208 dB (ff_hot), met; under 20 mismatch samples a corner the worst sample (sample 8) gives 0.472 (tt), 0.525 (ss_cold) and 0.467 dB (ff_hot), and ss_cold sample 7 has no operating point at n = 4, VR top, missed
       (signoff/pending; the review of the drawn core, CR9). The repair of the steering is FC5.
   * - DR5
     - Triode square-law term gives -38 dB HD2; the R2 unit saturates at ss_cold.
     - major
     - Unit gates follow X2 through their own coupling devices (0.61 of the swing, which also
       cancels the body-effect term); DC through a resistor from V_G.
     - ``thd`` over harmonics 2 to 15: -40.51 (tt), -40.25 (ss_cold), -39.79 dB (ff_hot),
       missed at ff_hot (signoff/pending) (-39.73 / -39.55 / -38.64 dB in the run of c509a7e, whose build drew the upper-metal trunks in another order: the note "Drawing of the core not the same from one build to the next"; see also the note "Whole-circuit transients slow at ss_cold"); hd2_db -48.2, -46.2 and -43.5 dB.
   * - DR6
     - CCII2's follower too slow for 250 ohm with 150 uA.
     - major
     - CCII2's error amplifier takes 280 uA; X-to-Z mirror sized for matching.
     - ``loop`` at -40 and 85 C: pm_ccii2_deg 59.5 and 58 (tt), 67.5 and
       65.1 (ss_cold), 51.9 and 52.3 (ff_hot); pm_outer_deg 50.7 and 53.8,
       49.1 and 52.8, 51.3 and 54.6; met.
   * - DR7
     - READY rises at 1.56 us, before the plan's 2.0 us settling.
     - major
     - READY_CYCLES = 72, so READY rises about 2.5 us after PD falls.
     - ``system`` at ff_hot: READY 2.47 us after PD falls, the output settled at 1.03 us; no
       value at tt and ss_cold (the system run stopped at tt (0.080 us) and ss_cold (0.104 us), "timestep too small" at IREF); ``startup``: settled at 1.03 us at every corner;
       the sequencer bench checks both counts (0 failures).
   * - DR8
     - The output noise stretch row (10 pA/rtHz) is out of reach at this output swing.
     - note
     - None: the row stays printed as unmet.
     - ``noise`` noise_pa: 112 (tt), 101 (ss_cold), 122 pA/rtHz (ff_hot), unmet
       (stretch).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and now
   * - SR1
     - Raising the gain code while awake joins unit gates at VDD to the common gate node and
       kicks it by more than the overdrive, opening the loop for tens of microseconds.
     - major
     - The sequencer synchronises G and, on any change while awake, clears READY and repeats the
       clamp interval, which also clamps the gate node to V_G.
     - The sequencer bench (gain change case), and ``cycle`` (n from 15 to 0 and back while awake,
       10 uA drawn): step_settle_us 1.05 us at ff_hot, met; the cycle run stopped at tt (4.0003 us) and ss_cold (0.104 us), "timestep too small" at IREF (signoff/pending, whole_circuit_stops).
   * - SR2
     - AC benches linearise about an ``.op`` in which gmin or leakage moves the quasi-floating
       gates away from where a transient leaves them.
     - major
     - Every large resistor conducts far more than the leakages on its node (weak PMOS stacks in
       the conveyors and the REF buffer, 0.4 Mohm in the network), so ``.op`` puts each gate at
       its bias level.
     - ``ac`` prints qfg_op_error_mv, held to 5 mV by the project's own row: 1.21 (tt),
       0.605 (ss_cold), 3.05 mV (ff_hot), met.
   * - SR3
     - A quasi-floating gate left off its level at the clamp's release goes unseen by the wake
       rows, since the reference level is taken from the same run.
     - major
     - ``system`` and ``startup`` print the worst distance of every quasi-floating gate from its
       bias between READY and the end of the active run; the ``system`` tone is 300 uA peak.
     - qfg_ready_error_mv, held to 10 mV by the project's own rows: ``system`` 3.28 mV at
       ff_hot, no value at tt and ss_cold (the system run stopped at tt (0.080 us) and ss_cold (0.104 us), "timestep too small" at IREF); ``startup`` 1.4, 0.985
       and 3.09 mV; met.
   * - SR4
     - Mixer DC and the full tone together exceed REF's sink and the output window.
     - major
     - The port table states the combined limit at the gain in use, (1 + n)(DC + peak) within
       460 uA, and ``thd`` runs the tone with and without 10 uA of mixer DC.
     - ``thd`` thd_dc_db: -44.3 (tt), -42.6 (ss_cold), -46.8 dB (ff_hot), met.
   * - SR5
     - READY can rise before the output settles, or never, with every row met.
     - major
     - The ``system`` measurement gives no settle_us, and fails, when READY is missing or rises
       before the output is within 3 uA.
     - ``system`` at ff_hot: settle_us 1.03 us and ready_us 2.47 us, met; the system run stopped at tt and ss_cold (signoff/pending, whole_circuit_stops). ``startup``
       settles at 1.03 us at every corner.
   * - SR6
     - Opening the reference in sleep leaves IREF's 10 uA no path; through a PMOS junction it
       flows into VDD and hides real leakage.
     - major
     - In sleep an NMOS shunts IREF to VSS. ``supply`` prints the margin of IREF below VDD, held
       to zero or more by the project's own row; a negative sleep current fails the row.
     - ``supply`` iref_margin_mv: 1197 (tt), 1137 (ss_cold) and 1257 mV (ff_hot), met.

Review of the first circuit
---------------------------

The first circuit on transistors was read netlist by netlist, its benches and records were read
against the figures they print, and the open questions were run. The table keeps each fault with
the fix taken and the bench that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and now
   * - FC1
     - The weak PMOS stacks that hold the quasi-floating gates rectify (23 times more current at
       +0.2 V than at -0.2 V at tt, 325 times at ss_cold), so under a 300 uA tone each gate creeps
       down and the output stage drifts toward class B over a receive slot.
     - major
     - Each gate is held by one PMOS whose N-well sits on the mean of its two ends and whose gate
       sits a fixed V_SG below that mean (from a weak-inversion NMOS follower in the conveyors, a
       unity buffer and a fixed-current diode in REF), so its current is nearly odd: +0.2 V over
       -0.2 V falls from 239, 525 and 112 to 4.3, 7.0 and 3.5 (CCII2, tt, ss_cold, ff_hot). A
       clamp on that gate holds it during wake-up.
     - ``thd``'s 110 us tone (the project's rows hold_thd, hold_quiescent, hold_quiescent_change
       and hold_gate_level): THD -40.51 (tt), -40.25 (ss_cold), -39.79 dB (ff_hot) over harmonics 2 to 15
       at the end of the tone, missed at ff_hot (-39.73 / -39.55 / -38.64 dB in the run of c509a7e, whose build drew the upper-metal trunks in another order: the note "Drawing of the core not the same from one build to the next"; see also the note "Whole-circuit transients slow at ss_cold"); gates held within 4.19, 1 and 7.54 mV of their level
       before it, missed at tt and ff_hot (signoff/pending); quiescent after the tone 23.29,
       18.43 and 28.2 uA, 0.12, 0.44 and -0.23 uA from before, met. On the
       schematic, in the run of 62df7ca, THD was -43.8 to -42.6 dB and the gates within 2.3 mV: the
       drawing's load on CCII2's holding element takes the difference (the note "Holding element's
       nodes loaded by the drawing").
   * - FC2
     - CCII2's PMOS cascode bias is a plain diode: X and Z cascodes in triode at ff_hot, and the
       Z/X copy 1.6% off at ss_cold and the 460 uA peak.
     - major
     - VBPC is wide-swing in both conveyors: a cascode unit at its peak current density under a
       kit resistor.
     - A DC sweep of CCII2 with X and Z held at their peak levels, outside the benches (not
       kept): cascodes at ff_hot idle 137 and 202 mV of V_SD against 42 and 88; the X-to-Z copy at
       460 uA within 0.23% (PMOS half) and 0.48% (NMOS half) at every corner. CCII1's PMOS half at
       its 70 uA peak moved from -1.0 to -1.5% to -1.7 to -1.9%, inside the outer loop. No bench
       in CI checks the copy.
   * - FC3
     - CCII2's tail and sink ratios follow V_DS: tail 137 to 320 uA against 280, output-branch
       quiescent 30.2 uA in ``.op`` at ff_hot.
     - major
     - Open: not built yet. The tail diode still takes the bleed resistor.
     - ``thd`` iq_out_ua 23.17 (tt), 18 (ss_cold), 28.44 uA (ff_hot), met; the ratios are
       listed in signoff/pending (ccii2_ratios).
   * - FC4
     - With R2 = 2.9 kohm, 16 r_o takes most of the bandwidth ratio, and the direct path through
       R2 keeps n = 0 at 31 to 36 MHz: ratio 2.3 to 2.8 against 1.8.
     - critical
     - R2 stays near 2.9 kohm (the review of the revision, RC3). The cause measured lay in
       CCII2: its output copied the current that charges its own capacitance on X2 (mostly the
       Miller capacitor), a zero near 8 MHz at n = 0 that scales with 1 / R2. The Miller
       capacitor now returns to a follower of X (the note "CCII2's Miller current copied to the
       output"): 1.52 to 1.57 on the schematic. The extraction widens n = 0 again (the note
       "Wider n = 0 bandwidth on the extracted core").
     - ``gain`` bw_ratio: 1.661 (tt), 1.685 (ss_cold), 1.716 (ff_hot) on the extraction, met,
       since the merged extraction no longer gives X2_N's coupling devices a junction as large as
       the net's whole Metal1 (the review of the drawn core, CR5).
   * - FC5
     - VR steers against REF, so the share at VR_low is 25% at ss_cold and 9% at ff_hot: gain
       error 0.49 dB at ff_hot, and the sink under V_G leaves saturation at ss_cold.
     - major
     - VR is compared with 0.3 V from a copy of the bias current in a kit resistor, by a PMOS
       pair with 16 kohm of degeneration a side, with a floor of 3.75 of the 10 uA; the replica
       is servoed, so the sink under V_G keeps 0.41 to 0.44 V. VR runs from 0 V to VDD; R2(0 V) /
       R2(top) is 1.71, 1.72 and 1.68 (tt, ss_cold, ff_hot).
     - ``gain`` gain_error_db at both ends of VR: 0.159 (tt), 0.108 (ss_cold), 0.208 dB (ff_hot), met.
   * - FC6
     - REF's buffer at ss_cold: the follower sink and XM1 under their V_dsat, and a 0.065 um2
       bias diode setting the PMOS quiescent to about 10% per sigma.
     - major
     - The follower's sink and the bias sink on a weak-inversion line, XM2 at 100 um, XM1 at
       50 um and 25 uA: every device of the buffer keeps at least 22 mV over its V_dsat idle and
       at 460 uA at the three corners (the note "REF buffer's sinks under their V_dsat at
       ss_cold").
     - ``loop`` pm_reference_deg at -40 and 85 C: 65.8 and 62.8 (tt), 66 and
       62.4 (ss_cold), 65.2 and 63.1 deg (ff_hot), met; the headroom itself from
       ``.op`` runs of the macro listed in that note, not a bench of CI.
   * - FC7
     - The gain bench never checks its 32 operating points; one ss_cold mismatch sample had none
       and one a wrong one (9.2 dB off).
     - major
     - ``gain``, ``ac`` and ``noise`` print every gate, its bias, Z1 and X2 after each ``op``; no
       figure where a gate is 5 mV off or Z1 is 50 mV from X2. The ss_cold sample with a wrong
       point sat in a second DC state at n = 11 to 15 (Z1 100 to 155 mV below X2, gates within
       2 mV), which one wake-up avoids; the sample with none is the resistor model's convergence
       failure (the note "Gain figures taken at unchecked operating points").
     - ``second_state`` (Z1 started at the supply, then the clamp interval): z1_gap_mv
       1.49 (tt), 2.98 (ss_cold), 0.657 (ff_hot), met. That one wake-up leaves the
       state does not show that none can reach it.
   * - FC8
     - THD counted harmonics 2 to 5 only: -41.1 and -38.8 dB reported where harmonics 2 to 15 give
       -39.3 (tt) and -36.6 dB (ss_cold).
     - critical
     - THD counts harmonics 2 to 15 over whole periods, checks that the record resolves the
       15th and repeats itself, and is given only within 2% of 300 uA; the tone is scaled from a
       fixed 19 uA input that the record checks, and the record is the tone's last 4 us after
       106 us, checked settled against the 4 us before.
     - Tests with a seventh harmonic; ``thd`` thd_db: -40.51 (tt), -40.25 (ss_cold), -39.79 dB (ff_hot),
       missed at ff_hot on the extraction (signoff/pending); with 10 uA of mixer DC -44.3, -42.6 and -46.8 dB,
       met. The 7 us record of the first circuit read the class AB stage before its gates had
       recovered their step at the tone's start.
   * - FC9
     - The figures of the benches had no tests: sixteen mutations of the measurements passed.
     - major
     - Tests of every bench's figures from run folders that tests/cases/post_runs.py writes with
       known answers, both orders wherever a worst is picked, and missing, NaN or garbled files.
     - tests/test_post.py; 28 mutations of the measurements, of the kinds found then, each failed
       a test (applied to a copy, not kept). That was not every possible slip: the review of the
       drawn core changed 31 further single lines and 12 passed the tests (CR7); each of those now
       fails a test. No claim is made for slips not tried.
   * - FC10
     - The wake figures took the active point from the last microsecond of the same record, so a
       slow drift is never seen.
     - major
     - The settling window ends 5.5 us after PD falls, and its reference is the mean over a
       later microsecond (11.5 to 12.5 us in ``system``, 11 to 12 us in ``startup``); the run fails
       where the window's end is more than 1 uA from it. The awake macro's own DC point was not
       found at ss_cold, so it is not used. A drift slower than about 0.17 uA/us is still unseen.
     - ``system`` settle_end_ua against active_ua at ff_hot: -161.2 against -161.2 uA; no value
       at tt and ss_cold (the system run stopped at tt and ss_cold); ``startup``
       -160.9 against -161, -160.3 against -160.4, -161.2 against -161.2; within
       1 uA at every corner, so the settling figures stand. The cold wake-up's drift seen earlier
       is gone since the clamp ties CCII2's gate to a buffer of its bias (the note "CCII2's
       quasi-floating gate off its bias after a cold wake-up").
   * - FC11
     - Missing cases: loops at VR low, CCII2's follower with CLAMP high, active-sleep-active, the
       gain step while awake; the loop bench copied the macro's netlist.
     - major
     - The macro's analog level takes the loops' sense nodes as ports, which the loop bench
       probes; the loop bench runs every loop at VR low and CCII2 with CLAMP high; the cycle
       bench wakes at n = 15, steps to 0, sleeps and wakes again at n = 0, and steps back to 15,
       each settling taken against another period at the same gain.
     - ``loop`` at -40 and 85 C: pm_vr_low_deg 50.2 and 51.7 (tt), 56.3 and 58.5
       (ss_cold), 43.2 and 46.2 deg (ff_hot), missed at ff, -40 C (signoff/pending; the review
       of the drawn core, CR2); pm_ccii2_clamp_deg 64.8 and 63.6, 71.6 and 69.6, 57.6
       and 58.2 deg, met; ``cycle`` at ff_hot: settle after the gain steps in 1.05 us, after
       the rewake in 1.03 us, the n = 0 levels before and after the sleep within 5.9e-05 uA, gates
       within 2.47 mV after each READY, met; no value at tt and ss_cold, where the cycle run stopped
       (signoff/pending, whole_circuit_stops). In the run of c509a7e it ran through at every corner:
       1.05 us, 1.03 us, within 0.0008 uA and 2.44 mV at worst
   * - FC12
     - Records: the results table judged rows itself and showed a corner with no value as not
       measured; the attempts named scratch tools that are not kept; PDK_ROOT defaulted to a
       path; the requirements did not pin the versions used.
     - minor
     - doc/results.py takes every figure and status from signoff's own table and values and
       shows a corner with no value as such; the attempts no longer name the scratch tools;
       ``make`` and .ci/run stop when PDK_ROOT is not set; numpy is pinned to the 2.x releases,
       which have ``trapezoid``, and scipy is not installed, since no measurement imports it.
     - tests/test_results.py; the README table.

Review of the plan's revision
-----------------------------

The revision of the plan after the first circuit (R2 doubled at the same unit overdrive, Cc
halved, about 0.16 mW more for CCII1's input and CCII2's follower, VR steered against a level
from the bias) was reviewed before it was built, again from the specification and the plan alone,
by first-order calculations of its cases and ngspice runs of single kit devices. Figures of the failing cases are first
order.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and now
   * - RC1
     - The gain error at 100 kHz at VR_low is about 8.7 R2_low / Z_T0 dB whatever Cc is;
       doubling R2 with RT at 490 kohm doubles it (0.44 dB at tt, 0.51 dB worst with mismatch).
     - blocking
     - RT doubled to about 980 kohm with R2 kept near 2.9 kohm. Z1's own output resistance
       (about 0.8 Mohm at tt, estimated) is not yet 10 RT.
     - ``gain`` gain_error_db at both ends of VR: 0.159 (tt), 0.108 (ss_cold), 0.208 dB (ff_hot), met;
       under mismatch the worst sample (sample 8) gives 0.472 (tt), 0.525 (ss_cold) and 0.467 dB (ff_hot), and ss_cold sample 7 has no operating point at n = 4, VR top, missed (signoff/pending).
   * - RC2
     - With Cc R2 held at 14.5 ns the n = 15 bandwidth is 11.0 MHz first order at tt and 9.9 MHz
       at ss and 85 C; halving Cc also cuts the s^2 term through which the first circuit cleared
       10 MHz.
     - blocking
     - Cc stays at 5 pF and R2 near 2.9 kohm, so the n = 15 bandwidth keeps its margin at the
       sign-off corners. ss at 85 C was not run then; it misses (the review of the drawn core, CR1).
     - ``ac`` bw_mhz at -40 and 85 C: 15.3 and 11.4 MHz (tt), 11.5 and 8.85
       (ss_cold), 20.9 and 15.1 (ff_hot); missed at ss, 85 C (signoff/pending).
   * - RC3
     - A unit stays in triode up to 16 I_T; doubling R2 at the same overdrive halves that to
       80 uA at VR top and 20 uA at VR_low, against 18.75 uA for a 300 uA output and 39 uA with
       the mixer DC of the port table.
     - major
     - R2 kept near 2.9 kohm. By a square-law estimate a unit carries at most 80 uA at VR top
       and 30 uA at VR = 0 V, so the full 300 uA holds at the bottom of VR with up to about
       11 uA of mixer DC; the port table states it.
     - None at the bottom of VR: ``thd`` runs at VR top only.
   * - RC4
     - The gate bootstrap cancels the square-law term of a unit but not its body effect with the
       well at REF: network HD2 about -44.6 dB at VR top.
     - major
     - Answered without a change: a well that follows X2 leaves a larger residue with the same
       gate coupling (-29.5 dB of network HD2 at 0.607 of the swing, in a scratch deck of the
       network), so the wells stay on REF and the gates at 0.607 of X2 (the note "Network HD2
       with the units' well following X2"); the network alone gives -46.6 to -50.0 dB of HD2.
     - ``thd`` hd2_db: -48.2 (tt), -46.2 (ss_cold), -43.5 dB (ff_hot), well inside THD; THD
       itself is missed by its odd harmonics (signoff/pending).
   * - RC5
     - V_G is about 0.03 V at ss_cold, so the sink under it leaves saturation and I_T falls.
     - major
     - An NMOS follower from the replica's own drain drives V_G, with a 4 pF capacitor as the
       servo's dominant pole; the sink keeps 0.41 to 0.44 V.
     - ``gain`` at both ends of VR; ``loop`` pm_vr_low_deg, lowest 43.2 deg at ff, -40 C, missed
       there (FC11).
   * - RC6
     - The common gate node carries 12 pF of unit gates (24 pF at L = 3 um), slewed at
       0.21 V/us by the sink; its sleep level decides the wake-up.
     - major
     - The gate node stays at 12 pF. The wake boost is a 12 times load with its own follower
       while CLAMP is high; at the clamp's release the node is within 0.07 mV of its final V_G
       (a block deck, not kept).
     - ``system`` settle_us 1.03 us at ff_hot, met; the system run stopped at tt and ss_cold (signoff/pending, whole_circuit_stops); ``startup`` 1.03 us at every
       corner, met.
   * - RC7
     - The tuning ratio BW(VR_low) / BW(top) stays above 1 / r, so a ratio of R2 of 1.6 cannot
       reach the plan's factor of two.
     - minor
     - The range is an R2 ratio of 1.7, which gives a bandwidth ratio at n = 15 of 0.63 to
       0.72 against the plan's half, taken for the gain error and the output current at the
       bottom of VR.
     - ``gain`` bw_tuning, the n = 15 bandwidth at VR = 0 V over that at the top:
       0.621 (tt), 0.68 (ss_cold), 0.583 (ff_hot); no row of the specification.
   * - RC8
     - CCII2's margin at n = 0 with a lighter load and a larger tail.
     - minor
     - The loop bench was rerun at both VR ends with the new network.
     - ``loop`` pm_ccii2_deg, lowest of -40 and 85 C: 58 (tt, 85 C), 65.1 (ss_cold, 85 C),
       51.9 deg (ff_hot, -40 C), met.
   * - RC9
     - CCII1's output-branch noise reaches the output 16 times over (70 to 100 pA/rtHz
       estimated), more than the network's 26 pA/rtHz.
     - minor
     - None: the output noise row is a stretch row, printed unmet.
     - ``noise`` noise_pa: 112 (tt), 101 (ss_cold), 122 pA/rtHz (ff_hot), unmet (stretch).

Review of the drawn core
------------------------

The landed circuit with its drawn core was reviewed in two parts: the short benches run at the
crossings of the ranges on the core's extraction, and single-line slips of the measurement code
run against its tests. Each finding stands below with the bench or run that covers it and its
state in the ``.ci/run`` of 6c3d8ed (2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and now
   * - CR1
     - ``ac`` at ss, 1.14 V, 85 C: 8.86 MHz at n = 15 against 10. The replica takes a fixed copy
       of IREF, so R2 follows mobility, which falls about 1.9 times from -40 to 85 C.
     - critical
     - The locked bandwidth row now runs at -40 and 85 C at each corner's process and supply. R2
       referenced to a resistor is not built yet.
     - ``ac`` bw_mhz at ss, 85 C: 8.85 MHz, missed (signoff/pending, bandwidth); the
       other five ends 11.4 to 20.9 MHz, met.
   * - CR2
     - ``loop`` at ff, 1.26 V, -40 C: CCII1 43.2 deg at n = 15 with VR low, 46.3 at VR top; CCII2
       44.5 deg at n = 0, VR low.
     - major
     - The four locked phase-margin rows and the project's two loop rows run at -40 and 85 C.
       The inner loops' compensation against the fast-cold crossing is not built yet.
     - ``loop`` at ff, -40 C: pm_ccii1_deg 46.3 deg, met; pm_vr_low_deg 43.2 deg, missed
       (signoff/pending, phase_margin_vr_low).
   * - CR3
     - ``thd`` at ss, 1.14 V, 85 C: -35.96 dB.
     - major
     - Not built yet: the THD row runs at each corner's own temperature; listed in
       signoff/pending (thd_temperature_ends).
     - Not run in CI at ss, 85 C. At the sign-off corners ``thd`` gives -40.51 (tt), -40.25
       (ss_cold) and -39.79 dB (ff_hot), missed at ff_hot (signoff/pending, thd).
   * - CR4
     - The holding element's V_SG comes from an NMOS V_GS, so its conductance spreads from
       3.3e-8 S (fs, -40 C) to 1.8e-6 S (sf, -40 C) in CCII2; at fs, -40 C the gates take about
       120 us to recover from the tone's start.
     - major
     - Not built yet (V_SG from a PMOS, or recovery shown at sf and fs); listed in signoff/pending
       (holding_element_crossings). The THD record now starts 106 us into the tone and fails where
       its THD still moves by more than 0.03 dB over the 4 us before.
     - ``thd`` thd_settle_db -0.0085 (tt), -0.011 (ss_cold), -0.0052 dB (ff_hot); sf and fs
       are not sign-off corners and were not run.
   * - CR5
     - The merged coupling devices (drain and source both X2_N) carried as = 0 on their source.
     - minor
     - ``layout/merge_fingers.py`` gives both ends of a finger whose drain and source are one net
       the drain's diffusion strip, and stops the merge on any end left at 0 (the core's layout
       document says what the extraction writes there).
     - tests/test_merge_fingers.py. The larger error was on the source side: the first such
       finger of each net carried the net's whole Metal1 area and perimeter (about 204 um2 and
       2,437 um on X2_N's coupling group). With it gone ``gain`` bw_ratio is 1.661 (tt), 1.685
       (ss_cold) and 1.716 (ff_hot), met, against 1.81 to 1.90 before; ``ac`` at n = 15 moved by
       under 0.2 % (12.928 to 12.911 MHz at tt, 27 C, in the core's layout document).
   * - CR6
     - Records: the README's table was the schematic's from an older run and called THD met; the
       open list held schematic figures for gain_error_mismatch; this review contradicted itself
       on the cold wake-up and claimed every mutation failed a test.
     - major
     - The README's table, signoff/pending and these tables take their figures from the
       ``.ci/run`` of 6c3d8ed (2026-12-24), with the core's extraction named as the view.
     - The README's table (generated by doc/results.py from that run's own table and values);
       FC9 and FC10 above.
   * - CR7
     - 12 of 31 single-line slips of the measurement code passed the tests.
     - major
     - A test for each: tests/test_post.py (a missing v(vdd); NaN on any gate; a node named twice;
       the tuning figure at both ends of VR), tests/test_cycle.py (a missing v(vdd); settling
       against the other period), tests/test_response.py (NaN in a response; the check at the
       sweep's top), tests/test_hold.py (the held level during the tone; the tolerances; a missing
       i(vddo)), tests/test_spectrum.py (the drift tolerance).
     - Each slip was put into a copy of the code and the tests run: each fails at least one test.
       Slips beyond these 31 were not tried.
   * - CR8
     - ``.ci/run`` on a clean clone took 2 h 13 min and 718 CPU-minutes and failed on the thd
       bench's time-out at ss_cold.
     - critical
     - The gain deck solves each code's point once, in its AC sweep, with KLU and no reset; the
       whole-circuit benches run the clock only while the sequencer counts; one 110 us tone
       serves the THD and long-tone rows; no bench raises its time-out.
     - The ``.ci/run`` of 6c3d8ed (2026-12-24): 41 min 46 s of wall time on 8 cores and 160 CPU-minutes (user 9,557 s, system 42 s, /usr/bin/time -v), SIGNOFF FAIL: the system and cycle runs stopped at tt and ss_cold (signoff/pending, whole_circuit_stops), which also cut those runs short. The cycle run at ff_hot took about 26 CPU-minutes, over the 15 minutes of one core that a single run may take (signoff/pending, ci_run_time); every other run took under 9 CPU-minutes. The run of c509a7e, complete but for the system run at ss_cold, took 38 min 57 s and 188 CPU-minutes.
   * - CR9
     - ``gain`` under mismatch: some draws at ss_cold cut CCII2's output branch off at idle
       (CCII1's X-to-Z offset, 1 + n times, exceeds the Z-side sink) and miss far beyond the fixed
       samples.
     - major
     - Not built yet.
     - signoff/pending, gain_error_mismatch.
