# Network gate node off V_G by the units' gate leakage

Seen: with 4 Mohm from V_G, the common gate node sat 75 mV above V_G at ff_hot; with 2 Mohm,
7 mV at tt and 17.7 mV at ff_hot in the macro's `ac` bench, which raised R2 by up to 9 % from
n = 0 to n = 15 and broke the 5 mV rule for quasi-floating gates.

Cause: each unit's gate tunnels about 0.35 nA, and sixteen units drop that across the resistor.

Fix: longer off switches on the gate lines and a 0.4 Mohm rhigh from V_G. The corner with the
gate node's capacitance stays near 30 kHz. `ac` at ff_hot now gives 3.9 mV.
