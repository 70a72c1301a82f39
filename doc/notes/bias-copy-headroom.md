# Bias copies out of saturation

Seen: the NMOS copy 3.5 % off at ff_hot; IB 3.6 % off at ss_cold.

Cause: the copy had too little V_DS, and at ss_cold VBPC fell to 0.30 V, pushing the NMOS cascode
into triode.

Fix: wider cascodes (W/L 20) with a shorter rhigh, and a smaller resistor in the PMOS reference
with wider mirror devices. IB is within 2.5 % over its compliance range at every corner.
