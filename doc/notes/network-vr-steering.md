# Tuning range of VR following REF

Seen: with VR at 0.61 V, R2 was 2.4 times its top value at ss_cold but 3.5 times at ff_hot
(7.1 against 10.4 kohm at n = 15), and the gain error at 100 kHz reached 0.49 dB at ff_hot with
VR at the low end (`gain` bench). At ss_cold and VR top the sink under V_G sat at 78 mV of V_DS,
in triode.

Cause: VR was compared with REF in a weak-inversion NMOS pair. REF is 0.55 VDD, so the point where
the current starts to steer moved with supply and corner, and a fixed VR_low landed on a different
part of the tanh at each corner. Nothing limited how far the current could fall.

Fix: VR is compared with 0.3 V made by a bias copy in a kit resistor, in a PMOS pair with 16 kohm
of degeneration, and a fixed floor of the bias current (3.75 of 10 uA) always reaches the sink
diode. At VR = 0 V R2 is within 2.1 % of that floor, so it is 1.68 to 1.72 times R2 at the top at
every corner, set by a current ratio. The low end of VR is now 0 V. With the level at 0.25 V the
ratio was 1.63 to 1.72, because VR = 0 V still sat on the pair's tail (2.8 % off the floor at tt).
