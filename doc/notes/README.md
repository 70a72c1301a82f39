# Design failures

One short note per failure met while designing, with its cause and its fix. Block figures come
from block benches run while each block was designed, which are not kept in the repository; the
macro figures come from the sign-off benches.

| Note | Block |
|---|---|
| [qfg-resistor-leakage](qfg-resistor-leakage.md) | conveyors, REF buffer |
| [network-gate-leakage](network-gate-leakage.md) | feedback network |
| [network-body-effect](network-body-effect.md) | feedback network |
| [network-sleep-paths](network-sleep-paths.md) | feedback network |
| [network-wake-slew](network-wake-slew.md) | feedback network |
| [ccii2-follower-stability](ccii2-follower-stability.md) | CCII2 |
| [ccii2-sink-headroom](ccii2-sink-headroom.md) | CCII2 |
| [ccii-sleep-leakage](ccii-sleep-leakage.md) | conveyors, REF buffer |
| [bias-copy-headroom](bias-copy-headroom.md) | bias |
| [ref-impedance](ref-impedance.md) | REF buffer |
| [ref-clamp-strength](ref-clamp-strength.md) | REF buffer |
| [nested-loop-probe](nested-loop-probe.md) | loop bench |
| [bandwidth-ratio](bandwidth-ratio.md) | outer loop (open) |
| [ccii1-input-resonance](ccii1-input-resonance.md) | CCII1 |
| [rppd-convergence](rppd-convergence.md) | all (resistor model) |
| [gated-clock-edge](gated-clock-edge.md) | power-down block, sequencer clock |
| [wake-timestep](wake-timestep.md) | whole-circuit benches |
| [ccii2-qfg-cold-wake](ccii2-qfg-cold-wake.md) | CCII2 |
| [gain-operating-points](gain-operating-points.md) | gain bench, outer loop |
| [thd-harmonics](thd-harmonics.md) | THD measurement |
| [wake-reference](wake-reference.md) | whole-circuit benches |
| [ss-cold-solver-time](ss-cold-solver-time.md) | whole-circuit benches |
| [qfg-rectification](qfg-rectification.md) | conveyors, REF buffer |
| [holding-gate-wake](holding-gate-wake.md) | conveyors |
| [network-vr-steering](network-vr-steering.md) | feedback network |
| [network-sink-headroom](network-sink-headroom.md) | feedback network |
| [network-r2-zero](network-r2-zero.md) | outer loop, CCII2 (open) |
| [core-gate-line-coupling](core-gate-line-coupling.md) | drawn core |
| [core-extracted-n0-peaking](core-extracted-n0-peaking.md) | drawn core (open) |
| [core-holding-element-wiring](core-holding-element-wiring.md) | drawn core, CCII2 (open) |
| [cycle-cold-start](cycle-cold-start.md) | cycle bench |
| [extracted-core-run-time](extracted-core-run-time.md) | drawn core, sign-off runs |
| [ccii2-miller-copy](ccii2-miller-copy.md) | CCII2, outer loop |
| [ccii2-ratio-headroom](ccii2-ratio-headroom.md) | CCII2 (open) |
| [ref-buffer-headroom](ref-buffer-headroom.md) | REF buffer |
| [network-well-bootstrap](network-well-bootstrap.md) | feedback network |
