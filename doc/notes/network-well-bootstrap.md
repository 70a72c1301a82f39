# Network HD2 with the units' well following X2

Seen: in a scratch deck of the network alone (300 uA peak at 1 MHz into X2, n = 15, VR top),
a well driven to follow X2 by 0.607 of its swing raised the network's HD2 from -50.0 to
-29.5 dB at tt, and by the full swing to -25.1 dB; ss_cold and ff_hot alike.

Cause: the gates already follow X2 by m/2 (0.607), which cancels the square-law term of a unit
whose well is fixed. With the well moving by b, the term cancels at a = m/2 + b (1 - m), not at
0.607, so a moving well with the same gate coupling leaves a large residue.

Fix: none built. The units' well stays on REF; the network's own HD2 is -46.6 to -50.0 dB at VR
top and the macro's THD is met. A well at b = 1/2 would need the gates at 1/2 as well, and the
well holds 3.4 pF of device capacitance that X2 would have to drive.
