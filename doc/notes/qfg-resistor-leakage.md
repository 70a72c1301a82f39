# Quasi-floating gate pulled off its bias at .op

Seen: the first conveyors put QFG 100 to 140 mV below VBN at `.op` at every corner, and the REF
buffer put its PMOS gate at 0.94 V with the clamp open, so every AC bench ran at a wrong quiescent
current.

Cause: the large resistor was a cutoff PMOS with its gate at VDD. It conducts no channel current;
the 16 fA to 0.8 pA it passes is gate tunnelling, a current and not a conductance. The gate
tunnelling of the devices on the node (and gmin on the clamp's junctions) then sets the DC level,
in `.op` at once and in silicon over seconds.

Fix: the resistor is a stack of weak PMOS with their gates on VSS and their wells on the bias
side (eight 0.15/5 to 0.15/10 um devices in the conveyors, four 0.15/10 um in the REF buffer).
Each sees V_SG equal to its bias node, so the stack conducts 1e-9 to 1e-7 S at every corner, far
more than the leakages. The `ac` bench now prints each gate's distance from its bias at `.op`.
