# Wake-up transient stopped by the simulator

Seen: with both reworked conveyors (CCII1 with its input damper and Cc of 5 pF, CCII2 with the
lower quiescent output stage) the `system` bench stopped at tt 1.6 us after PD fell, at the same
time point every run ("timestep too small, trouble with node iref"), also with ITL4 raised to 100.
With either conveyor in its first version, the same bench ran through and met its rows.

Cause: not found in the time available. The failure is repeatable, so it is not the scatter of
the hot-corner operating point; it falls near the clamp's release.

Fix: the macro keeps the first CCII1 (no damper, Cc 3.5 pF) with the reworked CCII2, which runs
through. The damper remains the way to the bandwidth ratio (see bandwidth-ratio) once the wake-up
transient with it is understood.
