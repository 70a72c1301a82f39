# Drawing of the core not the same from one build to the next

Seen: two clean builds of the same commit gave GDS files whose Metal3 to Metal5 and their vias
differed (KLayout's XOR of the two drawings), and Magic's extraction of them differed in 806
capacitor lines of the merged netlist (4,436 against 4,439 fF of wiring). THD at ff_hot moved
from -38.64 to -39.79 dB between the local CI runs of c509a7e and 6c3d8ed, and the
whole-circuit runs that stopped at IREF were other ones (signoff/pending, whole_circuit_stops).

Cause: the script collects the nets that leave each row from a Python set, and a set of strings
is iterated in an order that changes with Python's string hashing from one run to the next. That
order set the order of the trunks at the left edge, and with it every upper-metal wire.

Fix: the nets are taken in name order. `tests/test_layout_reproducible.py` draws the core under
two hash seeds and fails on any layer that differs; it failed on the previous script. Two builds
under different seeds now give the same merged extraction, byte for byte. The core's own
configuration passes on the new drawing (DRC, LVS, its rows; `signoff run
signoff/volant_core.toml`). The benches of the macro were not rerun on it before this note was
written; the figures of the open list and the README are from the drawing of 6c3d8ed's build.
