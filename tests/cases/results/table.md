| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop -3 dB bandwidth at n = 15, VR at the top of its range, core extracted | at least 10 | 9.5 | MHz | ss_cold | 9.5 | 15.9 | missed on the schematic |
| The same gain error under mismatch, every sample at every corner | at most 0.4 |  | dB |  |  |  | not measured |
| Power-down current from VDD and VDDO, reference excluded, clock running | at most 2 | 1.2 | uA | ff_hot | 1.2 | 1.2 | met on the schematic |
