# Holding element's nodes loaded by the drawing

Seen: on the first drawing of CCII2's new holding element, the core's extraction at tt made HF
follow HM by 0.458 at 1 MHz (0.009 on the schematic), HG follow HM by 0.860 (0.988), and HM sit
at 0.398 of QFG's swing against IB (0.490), so XMH's V_SG swung 0.057 of QFG's swing (0.023).
DRC, LVS and the core's rows all passed; only the ratios that `benches/core_gain.sp` now prints
showed it.

Cause: the element's nodes are small (XCHF gives HF 20 fF, XCHG ties HG to HM with 500 fF), and
the drawing added 70 to 130 fF to each. XCHG's HG strap ran some 150 um between two IB straps
1 um away; HF's track and strap lay beside HM's; the element's PMOS stood at the far end of the
resistor row and its NMOS in the cascode row, so HG, HF and HV ran two long channels; and the
well on HM was one rectangle the height of XMH over the whole group.

Fix: the element's PMOS and NMOS stand first in the resistor row, next to the trunks, so HG, HF
and HV stay in one channel; HG's track and trunk lie beside HM's, HF's beside IB2's; the holding
capacitors' straps are 1 um wide, HG's goes straight left from XCHG's middle and HF's stands 4 um
clear of HM's; every PMOS well steps down to its parts' heights. At tt this gives 0.115, 0.925,
0.415 and 0.034. What remains is mostly HM's own well and device wiring to VSS; the netlist can
take it into XCH2 (smaller) and XCHG and XCHF (larger), which has not been done or simulated.

Later: XCH2 is now 8.4 um (about 105 fF) and XCHG 25.8 um (1 pF), and the schematic's estimated
loads on HM and HG are the drawn ones (90 and 37 fF). With the extraction in every bench of the
macro, the old sizes had given THD of -35.2 dB at tt, -34.3 dB at ss_cold and -29.0 dB at ff_hot
in the `thd` bench, against -43.8 to -42.5 dB on the schematic; a 10 us scratch run at tt without
the extracted capacitors of HM, HG, HF and HV gave -40.4 dB against -37.7 dB with them. With the
trimmed sizes, `core_gain` on the extraction gives HM / QFG 0.47 to 0.49 and HG / HM 0.94 to 0.95.
