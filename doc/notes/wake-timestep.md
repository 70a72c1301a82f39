# Wake-up transient stopped by the simulator

Seen: with both reworked conveyors (CCII1 with its input damper and Cc of 5 pF, CCII2 with the
lower quiescent output stage) the `system` bench stopped at tt 1.6 us after PD fell, at the same
time point every run ("timestep too small, trouble with node iref"), also with ITL4 raised to 100.
With either conveyor in its first version the same bench ran through. At ss_cold the `system`,
`startup` and `supply` benches still stop, 0.2 to 0.7 us after PD falls.

Fix so far: the whole-circuit benches limit the time step to 3 ns (it was 4 ns), and the tt and
ff_hot runs go through (settle 0.87 us, tone error 0.15 dB at tt). This is not a cure. The ss_cold
runs stay open in the sign-off list.

## What the stop is

These runs were made on copies of the sign-off run folders of `system`, `startup` and `supply`
at ss_cold, and on a small deck cut from them. The copies are not kept.

- The stop always comes 0.85 to 1.05 ns after a rising CLK edge, at a different edge from run to
  run. The `system` bench stopped at 0.77, 0.99, 1.13, 1.21, 2.11 and 2.61 us after small
  changes of the clock phase, the maximum step, the solver, the bench sources or the saved
  vectors, and `supply` and `startup` stopped at 2.19 and 3.67 us. So it follows a switching event of the sequencer's
  kit cells, and which edge trips it is a matter of chance.
- The node that ngspice names (iref, iin, pd, an inner node of a bench buffer) is only the first
  node in its list that has not converged. The step falls to 4e-21 s with no node converging, so
  the whole Newton solution fails, not one branch of the circuit.
- A deck with the sequencer's netlist alone (its clock gate, the PD and CLK bench buffers, G tied
  high, CLAMP loaded with 50 fF, no analog block) stops the same way at tt, 0.17 us after PD
  falls. The analog blocks are therefore not the cause.
- These did not remove the stop in that deck or in the whole circuit: ITL4 = 100 (the same time
  point), the KLU solver, trapezoidal integration, the default reltol, abstol = 10 pA with
  vntol = 10 uV (`startup` stopped at the same time point), a 0.5 ns maximum step, the tie cell
  replaced by a wire, and bench sources that rise with the supplies.
- Clock edges of 0.5 ns at the bench source, in place of 0.1 ns, ran the sequencer-only deck
  through 3 us at tt (CLAMP released 1.03 us and READY 2.47 us after PD fell), in 1,150 s of
  CPU. A truncation-error tolerance trtol = 1 (the default is 7) with the 0.1 ns edges also ran
  it through, in 2,050 s, and so did first-order integration (maxord = 1), in 3,480 s. One run
  of one deck each shows little for a stop that depends on chance, and none has been tried on
  the whole circuit at the three corners yet.

Cause: not found. It lies in the transient solution of the kit's standard cells at transistor
level (PSP through OSDI) around a clock edge, not in the analog design.

## The operating point at 0 V

The benches that ramp the supplies start from an operating point with every supply at 0 V, but
IREF's source, VR, the gain code and PD were at their full level from t = 0. That point failed
gmin and source stepping and fell back to a transient operating point, about 100 s of every such
run. With every bench source rising with the supplies the point is found at once. This change
was run at ss_cold only, where the three benches still stop, so it is not in the benches yet.
