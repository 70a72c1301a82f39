# Network HD2 with the gates at the channel midpoint

Seen: -30 dB HD2 of the network with equal capacitors from the gate node to X2 and REF, and
-43 to -46 dB at ss and ff with cap_cmim coupling.

Cause: the units' well is fixed at REF, so the body effect adds a square-law term. It cancels only
with the gate moving by m/2 (about 0.61) of the X2 swing, not 0.5. A shared capacitor pair also
meets a channel capacitance that grows with n, and MIM capacitance does not track gate oxide over
process.

Fix: one coupling device per unit, a PMOS of gate oxide (14.2/1.5 um, source and drain on X2) on
the unit's own gate line, so the ratio is 0.607 at every n and tracks the units. HD2 at 75 mV is
-58 dB at tt; -48.5 dB at ss_cold and -51.9 dB at ff_hot stay above the plan's -55 dB goal.
