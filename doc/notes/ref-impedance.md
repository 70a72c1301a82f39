# REF impedance and settling

Seen: 32 to 39 ohm at 15 MHz; the phase fell to -205 deg with gain above one when the
compensation capacitor was made smaller; REF took 1.3 us to settle at ss_cold.

Cause: the sensing PMOS's output conductance and the capacitance on the sink's gate limited the
local loop; the small capacitor alone left no zero; the 2 pF lead settled slowly.

Fix: more output-stage current, the sink at L = 0.2 um, and a 0.6 pF lead with about 80 kohm on
the amplifier. REF's impedance is 12 to 19 ohm at 15 MHz and it settles within 2 mV by 0.6 us.
