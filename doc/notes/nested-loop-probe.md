# Conveyor loops read through the outer loop

Seen: a probe at CCII2's sense gave a return ratio of 0.01, and at CCII1's sense -100, although the
macro is stable.

Cause: with the outer loop closed, the return ratio at a conveyor's sense includes the outer loop
through Z1, with the opposite sign at CCII1.

Fix: the `loop` bench holds Z1 at AC ground (a large capacitor, switched in only for the two
conveyor probes), which opens the outer loop around each conveyor. The outer loop and REF are
probed with every loop closed.
