* Bench surroundings of the macro: supplies, reference, source, load and pin drivers
* Parameters: vdd (from the corner), n (gain code), vr (VR level), tramp (supply ramp).
* The including deck adds the IIN source, the sources behind the PD and CLK buffers, and the macro.

* supplies, ramped from 0 V over tramp when a deck sets it
* VDDO is tied to VDD outside the macro; its own source shows the output branch's current
.param tramp=0
.param v0={tramp > 0 ? 0 : vdd} t1={max(tramp, 1n)}
Vdd vdd 0 pwl(0 {v0} {t1} {vdd})
Vddo vddo 0 pwl(0 {v0} {t1} {vdd})
Vbench vbench 0 pwl(0 {v0} {t1} {vdd})
Vrefsup vrefsup 0 pwl(0 {v0} {t1} {vdd})
Vmid mid 0 pwl(0 {v0/2} {t1} {vdd/2})

* reference current into IREF, from a source with its own pin and wire capacitance
Iref vrefsup iref dc 10u
Cref iref 0 1p

* mixer: Norton source with 1 Mohm and 1 pF to VDD/2
Rsrc iin mid 1meg
Csrc iin mid 1p

* load: 500 ohm and 0.3 pF to VDD/2; Vload reads the current into IOUT
* the load resistor is noiseless, since its own noise is not the macro's
Vload load iout 0
Rload load mid 500 noisy=0
Cload load mid 0.3p

* VR through the control line's own resistance
Vvr vr_src 0 {vr}
Rvr vr_src vr 1k

* gain code through kit buffers on the bench supply
Vg0 g0_src 0 {vdd*(n-2*floor(n/2))}
Vg1 g1_src 0 {vdd*(floor(n/2)-2*floor(n/4))}
Vg2 g2_src 0 {vdd*(floor(n/4)-2*floor(n/8))}
Vg3 g3_src 0 {vdd*floor(n/8)}
Xbg0 g0 g0_src vbench 0 sg13g2_buf_1
Xbg1 g1 g1_src vbench 0 sg13g2_buf_1
Xbg2 g2 g2_src vbench 0 sg13g2_buf_1
Xbg3 g3 g3_src vbench 0 sg13g2_buf_1
Xbpd pd pd_src vbench 0 sg13g2_buf_1
Xbclk clk clk_src vbench 0 sg13g2_buf_1

