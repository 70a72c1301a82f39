# Macro benches slow on the extracted core

Seen: with the drawn core's extraction in place of its schematic (Magic's netlist, as the sign-off
extracts it), one `gain` run at tt took 6.7 minutes and at ss_cold 15.7 against about 1.5, and a
`thd` run at tt had not finished after 26 minutes. One gain code alone (an `op`, then the AC sweep
with its own operating point) took 4.6 s and 3.7 s against 0.67 s and 0.69 s on the schematic.
KLU brought the gain run only from 384 s to 312 s.

Cause: Magic extracts every gate finger as a transistor of its own: 748 transistors in the core
against 139 devices in its schematic. Each PSP transistor costs the same whatever its width, so
every Newton iteration costs about five times as much. The 1,744 extracted capacitors add little.

Fix: `make extraction` merges each group of parallel fingers (the same model, finger width,
length, gate, bulk and source-drain pair) into one device of that finger with m set to the count
and the group's mean junction areas and perimeters, and keeps every capacitor, resistor segment
and net of the extraction (`layout/merge_fingers.py`, 116 devices). The sign-off configuration
simulates that netlist. A first merge into multi-finger devices (ng set to the count, the widths
and junction areas summed) ran as fast but moved the n = 0 bandwidth at tt from 40.7 to 37.2 MHz
and the bandwidth ratio from 3.22 to 2.91: the models split a multi-finger device's junction
perimeter between gate edge and isolation edge by its finger count, so its junction capacitance
differs from that of its fingers. With m the n = 0 bandwidth is 40.5 MHz (a deck of the gain
bench at n = 0, VR top, tt, run with ngspice outside sign-off on both netlists), and one gain code
takes about 0.7 s for its operating point and 0.7 s for its AC sweep, as on the schematic.

Seen later: a gain run still took 3.6 minutes at tt on an otherwise idle machine and 5 to 12
minutes in the sign-off runs, 50 minutes of the whole machine for its 63 runs. Each operating
point on the merged extraction takes about 1,000 Newton iterations: direct Newton never converges
(singular-matrix warnings at nodes between the kit resistors' segments), so every point is found
by gmin stepping from scratch. The deck solved each code's point twice (its own `op`, then the
AC sweep's), and reset and re-parsed the whole netlist 32 times.

Fix: the gain deck solves each code's point once, in the AC sweep, and keeps it as a plot
(`option keepopinfo`), from which the gates and the follower are printed for the post script; the
codes and VR's ends are set on the sources with `alter`, with no reset; KLU factors the matrix.
At ss_cold (`signoff sim signoff/volant.toml gain --corner ss_cold --samples 0`, then the run
folder's deck run with ngspice in both forms) every response and printed operating point came out
bit for bit the same as with a reset and a separate `op` per code, and the run took 65 s against
80 s with reset and KLU. At ff_hot with two mismatch samples (`--corner ff_hot --samples 2`
against the same command on the previous deck) the responses differ by at most 0.24 % of their
peak, the solver's tolerance (KLU against the default solver), and the run takes 30 s of CPU
against 108 s. The loop deck keeps a reset per run and the default solver: with KLU the
operating point with CLAMP high at n = 0 was not found at ss_cold (gmin stepping, source stepping
and the transient point failed), and without a reset its results moved by up to 1 % near the top
of the sweep, so each of its points depends on the run's history there.
