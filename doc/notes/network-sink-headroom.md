# Sink under V_G out of saturation at ss_cold

Seen: at ss_cold and VR top, V_G was 77 to 79 mV, and the sink that draws the replica's current
had 78 mV of V_DS against 93 mV of V_dsat. Where REF sits lower, V_G falls to a few millivolts and
the replica's current with it.

Cause: the replica was diode-connected, so the sink sat on V_G, which is REF less the units'
V_SG. No sizing of the sink saturates it at 30 to 60 mV.

Fix: the replica's drain is a node of its own. An NMOS follower from that node drives V_G, and a
4 pF MIM capacitor on the drain makes the loop's dominant pole. The drain sits a follower's V_GS
(0.18 to 0.34 V) above V_G, so the sink keeps 0.41 to 0.44 V at every corner, and V_G goes as low
as it must (77 mV at ss_cold).

A second failure came with it: the wake boost first drew 30 uA through the same follower, whose
V_GS rose by about 85 mV. The replica's V_SD fell by as much, and through channel-length
modulation V_G sat 7.5 mV (tt) to 9.3 mV (ff_hot) below its final level when the clamp let go of
the gate node. Now a follower twelve times larger joins with the twelve-times load, so the
current density and V_G stay put. The gate node at release is within 0.07 mV of its final V_G.
