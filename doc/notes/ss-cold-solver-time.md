# Whole-circuit transients slow at ss_cold

Seen: in the sign-off run of commit e0a1959 the whole-circuit transients (system, startup,
supply) took about 22 minutes at ss_cold against 7 at tt and ff_hot, and they set the length of
CI. Both records hold the same number of time points (16,402 at ss_cold, 16,715 at tt).

Cause: the linear solver. The first 1.5 us of the system deck (supply ramp, wake-up, 50 clock
cycles), run alone with `rusage all`, gave at the same 5,172 accepted points and about 23,000
iterations:

| Run of the first 1.5 us | Total | Matrix factor | Matrix load |
|---|---|---|---|
| tt, default solver | 165 s | 14 s | 142 s |
| ss_cold, default solver | 534 s | 310 s | 155 s |
| ss_cold, pivtol 1e-20, pivrel 1e-4 | 183 s | 11 s | 146 s |
| ss_cold, KLU | 153 s | 5 s | 139 s |

At -40 C the cut-off devices conduct so little that ngspice's default sparse solver finds its
pivots too small and reorders the matrix at nearly every factorisation. With the default solver
the sleeping macro's operating point also failed (gmin and source stepping), and the run began
from a transient operating point; with KLU it was found directly.

Fix: the whole-circuit transient decks set `.options klu`. The whole system deck at ss_cold then
took 460 s against 1,310 s in that sign-off run (with eleven runs sharing eight cores), and its
figures agree to three or four digits (settle_us 1.0624 against 1.0621, tone_error_db 0.1526
against 0.1523, qfg_ready_error_mv 65.3 against 65.0). The small-signal decks keep the default
solver, since KLU breaks `.noise` in this ngspice. The gain deck with KLU at ss_cold took 152 s
against 104 s in that sign-off run, on a machine more loaded, so KLU was not taken there.

Seen later, with the core's extraction in the macro: a whole-circuit run still costs about 3 s of
CPU for each clock cycle while the sequencer counts, and each counted interval is 125 cycles, so
the cycle bench's four intervals took 1,561 to 1,607 s of CPU a corner on a loaded machine
(`signoff sim signoff/volant.toml cycle --corner tt,ss_cold,ff_hot --samples 0`), over the 15
minutes of one core that a single CI run may take. `rusage all` over the first microsecond of
the system deck at ss_cold: 86 of 94 s of the transient in loading the devices, 4 s in
factoring, 9,989 iterations for 2,078 points. 984 of the 1,305 compact-model devices are the
sequencer's kit transistors, evaluated at every iteration whether they switch or not. Fewer
breakpoints after the edges, itl4 = 30, a looser reltol and a slower clock edge at the source
did not cut the iterations or stopped the run (the clock burst's comments).

Tried and not kept: the trapezoidal rule (`.options method=trap` after the configuration's gear).
On copies of the system run folders (the deck as signoff writes it, method changed, run with
ngspice) the run took 391, 409 and 351 s at tt, ss_cold and ff_hot against 453, 478 and 431 s
with gear, and every figure agreed (settle_us within 2.5 ns, tone_error_db within 0.0005 dB). But
the cycle deck, whose start is the same, stopped at ss_cold 0.106 us into the supply ramp
("timestep too small" at IREF), so trap is not robust enough for CI at 15 % less time.

Open: the cycle bench needs four intervals, since each settling is judged against another period
at the same gain, and its single run stays over the 15-minute mark (signoff/pending,
ci_run_time). A sequencer with fewer flops, or the whole-circuit benches' device evaluations cut
otherwise, is the repair not built yet.

Seen in the local .ci/run of c509a7e, after the merged extraction gained its coupling devices'
junction areas: the system run at ss_cold stopped 0.104 us into its 0.2 us supply ramp
("timestep too small" at IREF), as the buffered PD passed about 0.59 V and the sleep shunts
switched; with a 0.3 us ramp it stopped at the same supply level, and a reference current held
off until the supplies were up did not help either. The cycle deck, whose start is the same,
ran through in that run. Cause not found beyond that switching point.

Tried and not kept: gmin at 1e-11 S, ten times ngspice's default, in the system deck. It let
the ramp through at ss_cold in `signoff sim signoff/volant.toml system --corner
tt,ss_cold,ff_hot --samples 0` (settle_us 1.0334 / 1.0319 us at ss_cold / ff_hot, as before), but
in the local .ci/run of 6c3d8ed the same deck stopped at tt (0.080 us, IREF) and at ss_cold
(0.104 us, IREF), and the cycle deck, unchanged since the run of c509a7e in which it ran through
at every corner, stopped at tt at the gain step (4.0003 us, IREF, as in the run of a820eab) and
at ss_cold in the ramp (0.104 us).

The stops come and go between clean builds. The extraction of the drawn core was not the
same from one clean build to the next: the merged netlists of two builds of the same commit's
drawing differ in 806 lines, all capacitors (Cw18 from CLAMP to CCII2's bulk node 3.78e-17 F in
one, 4.36e-17 F in the other). The drawing itself differed: the trunks' order followed Python's string hashing (the note
"Drawing of the core not the same from one build to the next", repaired since). So the whole-circuit runs stand near a point where
Newton's method fails at IREF when the sleep shunts or the clamps switch, and a small change of
the extracted load decides whether a run gets through. Cause not found; open in signoff/pending
(whole_circuit_stops).
