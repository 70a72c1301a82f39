# Wake-up transient stopped by the simulator

Seen: with both reworked conveyors (CCII1 with its input damper and Cc of 5 pF, CCII2 with the
lower quiescent output stage) the `system` bench stopped at tt 1.6 us after PD fell, at the same
time point every run ("timestep too small, trouble with node iref"), also with ITL4 raised to 100.
With either conveyor in its first version the same bench ran through.

Cause: not found. The failure is repeatable, so it is not the scatter of the hot-corner operating
point; it falls near the clamp's release, where the largest steps of the run happen.

Fix: the whole-circuit benches limit the time step to 3 ns (it was 4 ns), and the run goes
through with the same figures as the other conveyor pairs (settle 0.87 us, tone error 0.15 dB at
tt). The margin of this fix is unknown; a bench that stops again will show as a run with no value.
