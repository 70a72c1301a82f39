# Holding element's gate off its level after a wake-up

Seen: in the `system` bench at ss_cold, CCII2's quasi-floating gate stood 92 to 95 mV above IB
from 1.5 us to 8 us after PD fell, and only then began to fall (51 mV at 12 us), although the
holding element alone returns a 15 mV step in about 15 us.

Cause: the holding element's own gate HG follows the mean of its ends through a capacitor and takes
its DC through a tie of about 1 Gohm. In sleep IB and the mean sit at VSS; at wake both rise by
about 0.3 V and carry HG up with them, so the element's V_SG starts near zero and the element is
off until the tie restores HG, which takes about half a millisecond.

Fix: a switch on CLAMP ties HG to its follower while the other clamps hold the gates, in both
conveyors. The REF buffer's element is driven from a buffer and needs none.
