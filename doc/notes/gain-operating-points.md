# Gain figures taken at unchecked operating points

Seen: in the local sign-off run of commit 77f72e8 the gain bench's ss_cold mismatch samples gave
one run with no figure and one figure 9.2 dB off, and the bench never looked at its 32 operating
points. We reran both samples from the run's own deck and cells, with the node voltages printed
after each `op`.

| Sample, VR top | REF | X2 | Z1 | GN | Gates off their bias | Gain error |
|---|---|---|---|---|---|---|
| nominal ss_cold, n = 15 | 0.6283 V | 0.6287 V | 0.6248 V | 0.425 V | 0.6 mV at most | -0.04 dB |
| sample 2, n = 13 | 0.6288 V | 0.6257 V | 0.5185 V | 0.397 V | 1.9 mV at most | -2.4 dB |
| sample 2, n = 15 | 0.6288 V | 0.6261 V | 0.4712 V | 0.397 V | 1.9 mV at most | -9.2 dB |
| sample 12, n = 14 | no operating point (gmin stepping, source stepping and the transient operating point all failed, every node NaN) | | | | | no figure |

Sample 2 sits in a second DC state at codes 11 to 15, at both ends of VR: Z1 is 100 to 150 mV
below X2, so CCII2 no longer follows its input, the outer loop has railed, and IOUT carries
14 uA with no input. Every quasi-floating gate is within 2 mV of its bias there, so a check of
the gates alone passes it. The state is stable: a transient started from that operating point,
with the clamp released at 0.3 us, still had Z1 at 0.453 V and X2 at 0.625 V after 5 us. A
wake-up of the same sample from sleep (supplies ramped with PD high, PD falling at 0.5 us, the
clamp held to 1.56 us) does not reach it: Z1 0.616 V, X2 0.624 V at 5 us. Sample 12 at n = 14
is the resistor models' convergence failure of the note "Operating point lost at the hot
corner".

The other state reported once, Z1 near the supply, is broken by the wake-up clamp at the
nominal ss_cold corner: a transient of the analog part at n = 15 with Z1 held at 1.14 V in its
initial operating point and the clamp held for 1.06 us had Z1 back at 0.625 V (X2 0.629 V)
within 1 us, and IOUT at -1.5 uA at 5 us, as in the normal operating point. The bench
`second_state` now repeats that case at every corner with 10 uA of mixer DC.

Fix, in the benches: the gain, ac and noise benches print every quasi-floating gate with its
bias level, Z1 and X2 after each `op`, and the post script gives no figure from a run where a
gate is more than 5 mV off its bias or Z1 is more than 50 mV from X2. A sample in the second
state now fails for want of a value instead of giving a wrong one: sample 2's deck, rerun with
the changed bench, is stopped at n = 13 with Z1 107 mV below X2 (133 and 155 mV at n = 14 and
15). The worst tt sample (19, 0.51 dB low at n = 15 with VR low) passes the check, with its
gates within 2.3 mV and Z1 7 mV below X2, so its gain error is the circuit's own. The circuit itself still
has the second state under mismatch, since an operating point search finds it; a wake-up did
not reach it in the one sample tried, which is not a proof that none can.
