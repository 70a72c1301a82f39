* What every whole-circuit transient with the sequencer at transistor level needs
* KLU: at ss_cold the default sparse solver reorders its matrix at nearly every step (the note
* "Whole-circuit transients slow at ss_cold")
.options klu

* A burst of the 50 MHz clock from start, cycles long (0: no end), with breakpoints 0.2 to 1.6 ns
* after each rising edge, where the flops switch. After a breakpoint ngspice steps at most a tenth
* of the gap to the next one, so the flops switch in short steps; a long step there can diverge,
* and the run then stops (the note "Wake-up transient stopped by the simulator").
* The run's time goes into the Newton iterations at the flops' edges, not into the points: in
* copies of the system deck cut to its first 60 cycles at ss_cold (not kept), dropping the
* breakpoints after the edge took 16% fewer points but 1.5% fewer iterations, and let steps of
* 0.35 ns into the window against 0.21; a 1 ns falling edge at the source, with breakpoints at
* 0.4 and 1.2 ns alone, stopped the run at the fifth rising edge
.subckt clock_burst clk params: start=7n cycles=0
Vclk clk 0 pulse(0 {vdd} {start} 0.1n 0.1n 9.9n 20n {cycles})
Vedge edge 0 pulse(0 0 {start + 0.2n} 0.2n 0.4n 0.8n 20n {cycles})
Redge edge 0 1meg
.ends clock_burst
