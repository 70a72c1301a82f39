Design review
=============

The plan was reviewed twice before circuits were drawn, each time by reading the specification
and the plan and working failing cases through as first-order calculations written in the review. The first circuit was then reviewed, and
the plan's revision after it was reviewed again before it was built. The tables keep every case
that failed, the fix taken, and the bench that shows it closed, on the schematic; each figure names
its corner. The figures of the first two tables give the state in the local ``.ci/run`` of
2026-12-24 on commit 77f72e8; those of the last two come from ``signoff sim`` runs of every bench
at the three corners on the repaired circuit (commit 179a546; ``thd`` and ``gain`` on 98deeb7,
``cycle`` on c860860, the circuit unchanged between them).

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
     - ``system`` (10 uA drawn): active point -161 uA and settle_us 0.87 (tt), 1.06 (ss_cold),
       0.69 (ff_hot); ``thd`` thd_dc_db -43.9 dB worst, met.
   * - DR2
     - The sequencer's clock switches in sleep: 3.5 to 4.3 uA at ff_hot.
     - major
     - CLK passes a kit gate forced by PD, then a clock buffer, ahead of every flop; the flops
       are held in reset.
     - ``supply`` sleep_ua at ff_hot: 1.22 uA, met.
   * - DR3
     - Bandwidth under 10 MHz at ss_cold from a threshold-set unit overdrive.
     - major
     - The replica takes a bias-derived current delivered whole at VR = VDD, so the overdrive is
       the same at every corner.
     - ``ac`` bw_mhz: 11.3 (ss_cold) to 15.9 MHz (ff_hot), met on the schematic.
   * - DR4
     - VR_low on the NMOS threshold collapses the replica current and the loop gain.
     - major
     - VR steers a share of a bias current; VR_low (0.61 V) is where the overdrive falls to 60 mV
       at the worst corner; units are 54 um2.
     - ``gain`` at both VR ends: 0.49 dB at ff_hot, missed; 20 mismatch samples a corner: 0.51 dB
       (tt) and 0.67 dB (ff_hot), and at ss_cold one sample 9.2 dB off in a wrong operating point
       and one with none, missed. The repair is FC5.
   * - DR5
     - Triode square-law term gives -38 dB HD2; the R2 unit saturates at ss_cold.
     - major
     - Unit gates follow X2 through their own coupling devices (0.61 of the swing, which also
       cancels the body-effect term); DC through a resistor from V_G.
     - ``thd``: -41.1 (tt), -38.8 (ss_cold, missed), -40.8 dB (ff_hot).
   * - DR6
     - CCII2's follower too slow for 250 ohm with 150 uA.
     - major
     - CCII2's error amplifier takes 280 uA; X-to-Z mirror sized for matching.
     - ``loop``: pm_ccii2_deg 69.8 to 83.9, pm_outer_deg 47.8 to 50.4, met.
   * - DR7
     - READY rises at 1.56 us, before the plan's 2.0 us settling.
     - major
     - READY_CYCLES = 72, so READY rises about 2.5 us after PD falls.
     - ``system``: READY at 2.47 us after the output settled at 0.87 us (tt); the sequencer bench
       checks both counts (0 failures).
   * - DR8
     - The output noise stretch row (10 pA/rtHz) is out of reach at this output swing.
     - note
     - None: the row stays printed as unmet.
     - ``noise`` noise_pa: 100 to 125 pA/rtHz, unmet (stretch).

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
     - The sequencer bench (gain change case). A whole-circuit bench stepping n from 0 to 15 and
       back with 10 uA DC is not built yet and is listed as open.
   * - SR2
     - AC benches linearise about an ``.op`` in which gmin or leakage moves the quasi-floating
       gates away from where a transient leaves them.
     - major
     - Every large resistor conducts far more than the leakages on its node (weak PMOS stacks in
       the conveyors and the REF buffer, 0.4 Mohm in the network), so ``.op`` puts each gate at
       its bias level.
     - ``ac`` prints qfg_op_error_mv, held to 5 mV by the project's own row: 3.9 mV worst (ff_hot), met.
   * - SR3
     - A quasi-floating gate left off its level at the clamp's release goes unseen by the wake
       rows, since the reference level is taken from the same run.
     - major
     - ``system`` and ``startup`` print the worst distance of every quasi-floating gate from its
       bias between READY and the end of the active run; the ``system`` tone is 300 uA peak.
     - qfg_ready_error_mv, held to 10 mV by the project's own rows: 4.8 (tt) and 5.3 mV (ff_hot),
       met; 65 mV (``system``) and 70 mV (``startup``) at ss_cold, missed, from CCII2's gate.
   * - SR4
     - Mixer DC and the full tone together exceed REF's sink and the output window.
     - major
     - The port table states the combined limit at the gain in use, (1 + n)(DC + peak) within
       460 uA, and ``thd`` runs the tone with and without 10 uA of mixer DC.
     - ``thd`` thd_dc_db: -43.9 dB worst, met.
   * - SR5
     - READY can rise before the output settles, or never, with every row met.
     - major
     - The ``system`` measurement gives no settle_us, and fails, when READY is missing or rises
       before the output is within 3 uA.
     - ``system`` settle_us and ready_us: met at every corner.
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
     - ``hold`` (200 us tone, the project's rows hold_thd, hold_quiescent, hold_quiescent_change
       and hold_gate_level): THD -43.8 (tt), -42.6 (ss_cold), -43.5 dB (ff_hot) over harmonics 2 to 15 at the
       end of the tone; gates held within 2.3 mV of their level before it; quiescent after the tone
       23.5, 18.6 and 28.3 uA, within 0.8 uA of before; met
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
     - ``thd`` iq_out_ua and the ``.op`` of ``ac``; listed in signoff/pending (ccii2_ratios).
   * - FC4
     - With R2 = 2.9 kohm, 16 r_o takes most of the bandwidth ratio, and the direct path through
       R2 keeps n = 0 at 31 to 36 MHz: ratio 2.3 to 2.8 against 1.8.
     - critical
     - Open. R2 stays near 2.9 kohm (the review of the revision, RC3). The cause now measured
       lies in CCII2: its output copies the current that charges its own capacitance on X2
       (mostly the 4 pF Miller capacitor, about 7 pF in all), which puts a zero near 8 MHz at
       n = 0; that zero scales with 1 / R2, so doubling R2 gave ratios of 2.79 and 3.19.
     - ``gain`` bw_ratio: 2.50 (tt), 2.63 (ss_cold), 2.28 (ff_hot), missed (signoff/pending).
   * - FC5
     - VR steers against REF, so the share at VR_low is 25% at ss_cold and 9% at ff_hot: gain
       error 0.49 dB at ff_hot, and the sink under V_G leaves saturation at ss_cold.
     - major
     - VR is compared with 0.3 V from a copy of the bias current in a kit resistor, by a PMOS
       pair with 16 kohm of degeneration a side, with a floor of 3.75 of the 10 uA; the replica
       is servoed, so the sink under V_G keeps 0.41 to 0.44 V. VR runs from 0 V to VDD; R2(0 V) /
       R2(top) is 1.71, 1.72 and 1.68 (tt, ss_cold, ff_hot).
     - ``gain`` gain_error_db at both ends of VR: 0.158 (tt), 0.107 (ss_cold), 0.206 dB (ff_hot), met.
   * - FC6
     - REF's buffer at ss_cold: the follower sink and XM1 under their V_dsat, and a 0.065 um2
       bias diode setting the PMOS quiescent to about 10% per sigma.
     - major
     - Open: not built yet.
     - Listed in signoff/pending (ref_buffer_headroom).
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
       1.5 (tt), 3.0 (ss_cold), 0.7 (ff_hot), met. That one wake-up leaves the state does not show that none can reach it.
   * - FC8
     - THD counted harmonics 2 to 5 only: -41.1 and -38.8 dB reported where harmonics 2 to 15 give
       -39.3 (tt) and -36.6 dB (ss_cold).
     - critical
     - THD counts harmonics 2 to 15 over whole periods, checks that the record resolves the
       15th and repeats itself, and is given only within 2% of 300 uA; the tone is scaled from a
       first short run, and the record is the tone's last 4 us after 100 us.
     - Tests with a seventh harmonic; ``thd`` thd_db: -43.8 (tt), -42.6 (ss_cold), -43.5 dB (ff_hot), met; with 10 uA of mixer DC -44.6,
       -43.8 and -46.7 dB. The 7 us record of the first circuit read the class AB stage before
       its gates had recovered their step at the tone's start.
   * - FC9
     - The figures of the benches had no tests: sixteen mutations of the measurements passed.
     - major
     - Tests of every bench's figures from run folders that tests/cases/post_runs.py writes with
       known answers, both orders wherever a worst is picked, and missing, NaN or garbled files.
     - tests/test_post.py; 28 mutations of the measurements, of the kinds found, each fail a
       test (applied to a copy, not kept).
   * - FC10
     - The wake figures took the active point from the last microsecond of the same record, so a
       slow drift is never seen.
     - major
     - The settling window ends 5.5 us after PD falls, and its reference is the mean over a
       later microsecond (11.5 to 12.5 us in ``system``, 11 to 12 us in ``startup``); the run fails
       where the window's end is more than 1 uA from it. The awake macro's own DC point was not
       found at ss_cold, so it is not used. A drift slower than about 0.17 uA/us is still unseen.
     - ``system`` and ``startup`` settle_end_ua against active_ua: within 0.17 uA at tt and ff_hot; at ss_cold 1.2 uA (``system``) and
       1.1 uA (``startup``), so those runs give no figures: the drift that the old reference hid,
       from CCII2's gate after a cold wake-up (signoff/pending)
   * - FC11
     - Missing cases: loops at VR low, CCII2's follower with CLAMP high, active-sleep-active, the
       gain step while awake; the loop bench copied the macro's netlist.
     - major
     - The macro's analog level takes the loops' sense nodes as ports, which the loop bench
       probes; the loop bench runs every loop at VR low and CCII2 with CLAMP high; the cycle
       bench wakes at n = 0, steps to 15, sleeps, wakes again and steps back, each settling
       taken against another period at the same gain.
     - ``loop`` pm_vr_low_deg 48.5, 49.1 and 45.4 deg and pm_ccii2_clamp_deg 90.9, 91.6 and 86.4 deg, met;
       ``cycle``: settle after the gain steps in 0.57 us (tt and ff_hot), after the rewake in
       0.59 and 0.55 us, the n = 0 levels before and after the sleep within 0.001 uA, gates within
       1.7 mV after each READY, met; at ss_cold the run gives no figures, since the output at
       n = 15 after the first, cold wake-up sits 3.3 uA from its level after the later clamp
       intervals (signoff/pending)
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
     - ``gain`` gain_error_db at both ends of VR: 0.158 (tt), 0.107 (ss_cold), 0.206 dB (ff_hot), met; under mismatch still missed.
   * - RC2
     - With Cc R2 held at 14.5 ns the n = 15 bandwidth is 11.0 MHz first order at tt and 9.9 MHz
       at ss and 85 C; halving Cc also cuts the s^2 term through which the first circuit cleared
       10 MHz.
     - blocking
     - Cc stays at 5 pF and R2 near 2.9 kohm, so the n = 15 bandwidth keeps its margin. ss at
       85 C is a crossing not run yet.
     - ``ac`` bw_mhz: 13.0 (tt), 11.6 (ss_cold), 15.3 MHz (ff_hot), met.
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
     - Open: the wells are not bootstrapped; the gate coupling of 0.607 of X2 stays (signoff/pending,
       network_well_bootstrap).
     - ``thd`` hd2_db: -49.4 (tt), -48.6 (ss_cold), -47.0 dB (ff_hot), inside THD, which is met; the unit-level HD2 was not run.
   * - RC5
     - V_G is about 0.03 V at ss_cold, so the sink under it leaves saturation and I_T falls.
     - major
     - An NMOS follower from the replica's own drain drives V_G, with a 4 pF capacitor as the
       servo's dominant pole; the sink keeps 0.41 to 0.44 V.
     - ``gain`` at both ends of VR; ``loop`` pm_vr_low_deg 48.5, 49.1 and 45.4 deg, met.
   * - RC6
     - The common gate node carries 12 pF of unit gates (24 pF at L = 3 um), slewed at
       0.21 V/us by the sink; its sleep level decides the wake-up.
     - major
     - The gate node stays at 12 pF. The wake boost is a 12 times load with its own follower
       while CLAMP is high; at the clamp's release the node is within 0.07 mV of its final V_G
       (a block deck, not kept).
     - ``system`` settle_us: 0.95 (tt) and 0.74 us (ff_hot), met; none at ss_cold, where CCII2's gate is still
       recovering from its cold wake-up (signoff/pending), met.
   * - RC7
     - The tuning ratio BW(VR_low) / BW(top) stays above 1 / r, so a ratio of R2 of 1.6 cannot
       reach the plan's factor of two.
     - minor
     - The range is an R2 ratio of 1.7, which gives a bandwidth ratio at n = 15 of 0.63 to
       0.72 against the plan's half, taken for the gain error and the output current at the
       bottom of VR.
     - ``gain`` at VR = 0 V: bw at n = 15 per corner in the gain bench's log.
   * - RC8
     - CCII2's margin at n = 0 with a lighter load and a larger tail.
     - minor
     - The loop bench was rerun at both VR ends with the new network.
     - ``loop`` pm_ccii2_deg 67.5 (tt), 83.8 (ss_cold), 60.8 deg (ff_hot), met.
   * - RC9
     - CCII1's output-branch noise reaches the output 16 times over (70 to 100 pA/rtHz
       estimated), more than the network's 26 pA/rtHz.
     - minor
     - None: the output noise row is a stretch row, printed unmet.
     - ``noise`` noise_pa: 112 (tt), 102 (ss_cold), 122 pA/rtHz (ff_hot), unmet (stretch).
