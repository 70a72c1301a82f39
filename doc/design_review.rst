Design review
=============

The plan was reviewed twice before circuits were drawn, each time by reading the specification
and the plan and working failing cases through by hand. The tables keep every case that held for
the plan, the fix taken, and the bench that shows it closed. The figures give the state in
the local ``.ci/run`` of 2026-12-24 on commit 77f72e8, on the schematic; each names its corner.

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
     - ``gain`` at both VR ends: 0.49 dB at ff_hot, missed; 20 mismatch samples: 0.67 dB worst, missed.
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
