# CCII2's bias diodes cannot sit at their copies' V_DS

Seen: while trying to set CCII2's tail and sink ratios at equal V_DS (scratch `.op` of the
`thd` bench's netlist, read 0.8 to 1 us into the run):

| | ss_cold | tt | ff_hot |
|---|---|---|---|
| IB diode V_DS (its V_GS) | 0.334 V | 0.230 | 0.133 |
| sinks' V_DS | 0.327 V | 0.369 | 0.407 |
| sinks' current (44 units against the diode's 26) | 16.7 uA | 20.6 | 24.8 |
| tail diode V_DS (its V_GS) | 0.356 V | 0.266 | 0.184 |
| tail V_DS | 0.191 V | 0.269 | 0.340 |
| tail current | 137 uA | 221 | 319 |

Cause: both diodes run in weak inversion at L = 0.5 um, where the drain lowers the threshold by
roughly 0.1 V per volt, and their V_GS follows the threshold down by 0.2 V from ss_cold to
ff_hot while their copies' V_DS does not. A cascode can only hold a diode's drain below its
gate, and at tt and ff_hot both copies sit above it. The IB diode's gate must be the pin IB, the
level every bench holds the gate against, and the 10 uA enters there, so its drain cannot be
lifted above it without a second copy that has errors of its own. The sinks' V_DS cannot come
down to VBN either: at the 460 uA peak the sinks and their cascodes share about 0.42 V at
ss_cold.

Tried for the tail: a replica of one input device over the tail diode (TR follows TAIL) held the
diode at the tail's V_DS at ss_cold and tt, but at ff_hot the tail's V_DS (0.34 V) exceeds its
V_GS (0.18 V) and the replica ran in triode. Feeding the diode's gate from a follower on the
replica's drain fixed that in `.op` at tt and ff_hot (261 and 295 uA), but at ss_cold the
transient never started: the tail stayed off, and G stayed near VDD. The attempts and their
figures are in the CCII2 attempts record.

Fix: open. The circuit keeps its first tail bias and the bleed resistor.
