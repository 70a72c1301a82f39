# Units' gates following X2 too little on the drawn core

Seen: on the first extraction of the core, the units' gate lines followed X2 by a = 0.597 at tt
(0.597 to 0.599 over the three corners once the coupling devices' gates were also moved), against
0.616 to 0.617 on the schematic. The network's second harmonic cancels only near a = m/2 (about
0.61), and the core's `gate_coupling` row allows 0.602 to 0.618.

Cause: the gate lines ran the whole unit row (about 200 um) twice, in the units' channel and in
the coupling devices' channel, then through the trunks to their switches in the gate driver's
rows, and CG ran on to its resistor and clamp there. That wiring adds capacitance to REF, VSS and
VDD, which dilutes the coupling devices' share of the lines' capacitance.

Fix: the line switches, the clamp of CG with its dummies and the CG resistor sit at the unit row's
own end, and each coupling device's gate drops into the units' channel, so no gate line and no CG
wire leaves that channel. X2_N has one track there, between the lines and CG. The extraction now
gives a = 0.607 (ss_cold) to 0.609 (ff_hot). What remains below the schematic's value is mostly
Magic's Metal1-to-gate coupling inside the units, which no routing removes. A wider coupling
device would bring a back to the schematic's value.
