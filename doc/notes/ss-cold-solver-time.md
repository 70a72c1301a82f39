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
