# Cycle bench stopped in the supply ramp at ss_cold

Seen: the first cycle bench woke the macro at n = 0. At ss_cold ngspice stopped 106 ns into the
0.2 us supply ramp ("timestep too small", at IREF), before PD fell. The system bench, which ramps
the same supplies at n = 15, ran through at every corner with the same solver.

Cause: not found. The only difference up to that time is the gain code, which sets which gate
lines of the network follow the common gate node while the supplies rise. It is another case of
the simulator's stops at a fast edge (the note "Wake-up transient stopped by the simulator").

Fix: the cycle bench starts at n = 15 as the system bench does, steps to n = 0 and back, and
sleeps and wakes at n = 0. It then ran through at every corner. The same run had read the gain
pulse's level from a source name that does not exist (`@vvdd`), so the gain never stepped; the
level is now read from a source of its own.
