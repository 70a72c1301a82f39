# Slow clock edge at the sequencer's flops

Seen: at ss_cold the gated clock rose in 1.4 ns (10 to 90 %) and fell in 0.56 ns at the flops,
against a 37 ps edge at the CLK pin. The clock gate, a single sg13g2_nor2b_1 in the power-down
block, drove all 23 flop clock pins of the synthesised sequencer and their wire by itself. The
whole-circuit transients stopped in the middle of such an edge, when the flops' clock inverters
were at their switching point together.

Cause: the netlist comes from synthesis alone, with no clock tree, so nothing sized the driver of
the one high-fanout net. 1.4 ns is inside the kit's Liberty limit (2.5 ns), but it is a tenth of
the clock's half period and leaves the master and slave latches partly open together for
longer than any other path in the block.

Fix: an sg13g2_buf_4 after the gate drives the clock net, with its wire load raised from 5 fF to
20 fF for a net that runs past every flop. The edge at the flops is now 0.24 ns rising and
0.17 ns falling at ss_cold (a deck of the sequencer with the power-down block, PD low, 1.14 V,
-40 C, not kept). In sleep the buffer's input is held low by the gate, so it switches nothing.
