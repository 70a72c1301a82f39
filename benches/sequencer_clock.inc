* What every whole-circuit transient with the sequencer at transistor level needs
* KLU: at ss_cold the default sparse solver reorders its matrix at nearly every step (the note
* "Whole-circuit transients slow at ss_cold")
.options klu

* A burst of the 50 MHz clock from start, cycles long (0: no end), with breakpoints 0.2 to 1.6 ns
* after each rising edge, where the flops switch. After a breakpoint ngspice steps at most a tenth
* of the gap to the next one, so the flops switch in short steps; a long step there can diverge,
* and the run then stops (the note "Wake-up transient stopped by the simulator")
.subckt clock_burst clk params: start=7n cycles=0
Vclk clk 0 pulse(0 {vdd} {start} 0.1n 0.1n 9.9n 20n {cycles})
Vedge edge 0 pulse(0 0 {start + 0.2n} 0.2n 0.4n 0.8n 20n {cycles})
Redge edge 0 1meg
.ends clock_burst
