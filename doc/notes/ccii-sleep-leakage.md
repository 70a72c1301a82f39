# Conveyor and REF buffer leakage in sleep

Seen: CCII2 drew 0.7 uA at ff_hot in sleep; the REF buffer 142 nA.

Cause: the pull-up on the amplifier output leaked through the input pair into a very wide tail;
in the REF buffer a low error-amplifier output left the pair as a leaking NMOS between two nodes.

Fix: a foot switch under CCII2's tail and bias legs; the REF amplifier's output is pulled high in
sleep, so its 4 uA tail is the only path. 52 nA and 103 nA remain at ff_hot.
