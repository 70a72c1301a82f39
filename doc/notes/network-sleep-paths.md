# Network supply paths in sleep

Seen: a VDD-to-VSS path through the pull-up and VR's NMOS; 33 to 107 uA drawn from REF in sleep
through the pull-down on V_G while REF was still driven; a series cut switch that starved the
steering pair at ss_cold.

Cause: sleep switches placed where an off NMOS was the only device in a path, and a pull-down
that fought a live replica.

Fix: PMOS source switches on the turn-around diode and its copy, a pull-down on the diode gate,
no pull-down on V_G (it rests on the replica), and the cut switches moved to the diodes' sources
at VDD. Sleep current at ff_hot is 15 nA from VDD.
