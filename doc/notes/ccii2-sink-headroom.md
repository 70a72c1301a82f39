# CCII2 distortion from the sinks

Seen: closed-loop THD of -36 dB at tt and -23 dB at ss_cold at 300 uA peak, then -37 dB at ff_hot.

Cause: the main NMOS sinks fell into triode under their cascodes at 300 uA, and at ff_hot they
needed more gate swing than the amplifier output has.

Fix: VBNC raised to 0.8 to 0.9 V with cascodes twice as wide, and the sinks doubled. The doubled
sinks raised the output branch's quiescent current to 38 uA at tt in the macro, over the 30 uA
limit. The rework that followed found the Z cascode, not the sink, in triode at the sinking peak at
ff_hot (VBNC had risen to 0.89 V hot), and the quiescent 26 to 53 % above the mirror ratio from
DIBL. VBNC now tracks the cascode's V_GS (a short diode plus 5 uA into 50 kohm), the bias diode is
made of the sinks' own units, and the sinks are 44 units at low density: 17 to 28 uA over the
corners. The THD row is still missed at ss_cold by about 1 dB (crossover distortion at 17 uA).
