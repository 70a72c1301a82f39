# CCII2 distortion from the sinks

Seen: closed-loop THD of -36 dB at tt and -23 dB at ss_cold at 300 uA peak, then -37 dB at ff_hot.

Cause: the main NMOS sinks fell into triode under their cascodes at 300 uA, and at ff_hot they
needed more gate swing than the amplifier output has.

Fix: VBNC raised to 0.8 to 0.9 V with cascodes twice as wide, and the sinks doubled. The doubled
sinks raise the output branch's quiescent current to 38 uA at tt in the macro, over the 30 uA limit;
this is open.
