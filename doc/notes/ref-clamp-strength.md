# REF buffer's gate off its level at the clamp's release

Seen: 10 to 40 mV at ss_cold, where the bias node sits near mid-supply.

Cause: a 0.3 um NMOS clamp passes a mid-supply level poorly.

Fix: a 2 um CMOS clamp with the PMOS wells on the bias node, and half-size dummies.
