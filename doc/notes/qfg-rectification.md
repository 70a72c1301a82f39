# Quasi-floating gates creeping under signal

Seen: with the 300 uA tone at n = 15, CCII2's quasi-floating gate and the REF buffer's PMOS gate
moved away from their bias levels for as long as the tone lasted. In the `hold` bench at tt (a
200 us tone) CCII2's gate stood 37 mV below IB by the end and was still moving, REF's gate 15 mV
below VBPQ, the output-branch quiescent after the tone was 13.7 uA against 22.7 uA before it, and
THD over harmonics 2 to 15 was -34.1 dB.

Cause: each gate was held by a stack of weak PMOS with their gates on VSS and their wells on the
bias side. Such a stack conducts far more when the gate is above its bias than below it (239 times
at tt and 525 times at ss_cold for 0.2 V, CCII2's stack alone), so a swing on the gate pumps charge
off it. The gate creeps down, and the class AB stage drifts towards class B over a receive slot.

Fix: one PMOS holds each gate, with its own gate and well at the mean of its two ends, so its
current is odd in the gate's distance from its bias. A capacitive divider sets the mean at the
signal and two weak copies of the device set it at DC. In the conveyors the device's gate follows
the mean through a capacitor and takes its DC from a weak-inversion NMOS follower, and in the REF
buffer from a unity buffer and a PMOS diode at a fixed current. The `hold` bench now prints each
gate's level over the last periods of a long tone, and the quiescent before and after it.

Still open: at 0.2 V below its bias the conveyors' device is not odd, since its gate would have to
go below VSS (9 to 13 times less current than at +0.2 V, CCII2's device alone).
