# Operating point lost at the hot corner

Seen: at ff_hot (85 C) the `gain` and `loop` benches found no operating point for about half of
the gain codes. Gmin stepping, source stepping and the transient operating point all failed,
every node ending at NaN. Small changes anywhere moved the failure to other codes, and a
transient from a clamped start showed the circuit settled and stable at those codes.

Cause, as far as found: the kit's resistor models on nodes that carry no DC current (the
conveyors' nulling resistors, CCII1's input damper and REF's snubber), which then sit at exactly
zero volts. With those resistors made ideal every code solved in seconds; with the other
resistors made ideal instead, most codes still failed. 27 C at the fast process and 85 C at the
typical one isolated the temperature. rppd in those places failed most often, and its wide
temperature coefficient rules rhigh out there (a 44 % higher nulling resistor at ss_cold took
CCII2's margin at n = 0 to 27 deg).

Fix: the resistors on dead-end nodes are rsil, sized for the same resistance with the model's
contact terms; rppd stays only where DC flows (CCII2's VBNC offset and the tail bleed). Failures
remained rare but not gone (one code of 32 at ss_cold in one run); the open item in the sign-off
list carries the runs that still fail.
