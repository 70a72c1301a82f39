# Wake-up transient stopped by the simulator

Seen: the whole-circuit benches (`system`, `startup`, `supply`) stopped at ss_cold with "timestep
too small". With both reworked conveyors the `system` bench also stopped at tt, until the time
step was limited to 3 ns. tt and ff_hot ran through.

## What the stop is

These runs were made on copies of the sign-off run folders of the three benches and on small
decks cut from them. The copies are not kept.

- The stop comes where the sequencer's flops switch. With the clock gate driving the flops
  alone, it came 0.85 to 1.05 ns after a rising CLK edge, in the middle of the gated clock's
  1.4 ns rise (see the note on the gated clock edge). With the clock buffer it comes at the
  rising CLK edge itself. Which edge trips it is a matter of chance: the `system` bench stopped
  at 0.77, 0.99, 1.01, 1.13, 1.21, 1.81, 2.11 and 2.61 us after small changes of the clock
  phase, the clock's source edges, the maximum step, the solver, wire loads, the bench sources
  or the saved vectors.
- One deck stops at the same time point every run (0.768071 us, twice, once with every vector
  saved). A copy of the kit's model cards with the PSP model's induced gate noise switched off
  (swign = 0) stopped at the same time point too, so that model's noise node plays no part.
- The node that ngspice names (iref, iin, pd, even the inner node of the bench buffer that holds
  G0 static) is only the first node in its list that has not converged. The step falls to
  3.75e-21 s with no node converging, so the whole Newton solution fails, not one branch.
- A deck with the sequencer's netlist alone (its clock gate, the PD and CLK bench buffers, G
  tied high, CLAMP loaded with 50 fF) stopped the same way at tt in one version and ran through
  in another, so the analog blocks are not needed for it.

Likely mechanism, from reading ngspice's source (a public copy, not this build's): a device
compiled through OSDI is evaluated at the last Newton iterate, and it does not take the
predicted start that the built-in devices use after a rejected time point. After a Newton
failure the transient loop cuts the step by 8 and retries without restoring the node voltages.
So one Newton solve that diverges at a switching edge would leave every retry starting from the
diverged voltages, however small the step. That fits the stop at an arbitrary node and ITL4 =
100 failing at the same time point. It was read, not tried on a changed simulator.

## What was changed

- The gated clock has a buffer (the note on the gated clock edge). It cures a real fault, and
  it moved the stops, but they remain at ss_cold.
- The three benches run at the default reltol (1e-3) in place of 1e-4. At tt `system` gave the
  same figures to three or four digits (settling 0.8722 us both, tone error 0.1543 dB both, worst
  quasi-floating gate at READY 4.78 mV against 4.77 mV), and `startup` and ff_hot `system` did too.
  It ran in 7 minutes in place of 16 with seven runs sharing the machine.
- wrdata writes 15 digits: at 7, two time points a fraction of a picosecond apart at a clock edge
  printed as one time, and the measurement rightly rejected the file.

At ss_cold, copies of the sign-off run folders with the clock buffer gave: at reltol = 1e-4,
`system` ran through (in 49 minutes), `startup` stopped at 3.807 us and `supply` at 3.447 us; at
the default reltol, `system` ran through and `startup` stopped at 3.667 us and `supply` at
4.207 us. The local `.ci/run` of commit ef8ab49 gave the same: `system` through, `startup`
stopped at 3.627 us and `supply` at 3.047 us.

Fix: a source with no signal in each of the three benches puts breakpoints into the first
1.6 ns after every rising CLK edge (the runs show them at 0.2, 0.4, 1.2 and 1.6 ns). After a
breakpoint ngspice takes at most a tenth of the gap to the next one, so the flops switch in
shorter steps: in `system` at ss_cold the longest step in that window fell from 0.20 ns to
0.14 ns, and steps stay under 0.08 ns up to 1.2 ns (before the clock buffer a 0.56 ns step
landed in the gated edge). With it the three benches ran through at ss_cold, on copies of the
sign-off run folders (25 to 27 minutes each, with up to eleven runs sharing the machine) and in
the local `.ci/run` of commit 77f72e8. It costs about a fifth more time points. These are few
runs for a stop that depends on chance, so the mechanism is not shown to be cured.

## What did not remove the stop

ITL4 = 100 (the same time point), the KLU solver, trapezoidal integration, abstol = 10 pA with
vntol = 10 uV, a 0.5 ns maximum step, the tie cell replaced by a wire, bench sources that rise
with the supplies, 2 fF on every net of the sequencer (stopped at 1.81 us), 0.5 ns edges at the
CLK bench source (1.01 us on the whole circuit) and swign = 0. In the sequencer-only deck trtol
= 1 and maxord = 1 each ran through once; on the whole circuit at ss_cold, trtol = 1 had not
reached the end after 64 minutes and was stopped.

Cause: not confirmed. The cure that the mechanism points to lies in the simulator (start a
retried time point from the last accepted solution). The breakpoints only keep the first Newton
solve at each flop edge short enough to converge; a bench with a new clock or new logic needs
the same care.
