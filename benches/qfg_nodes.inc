* quasi-floating gates, each followed by its bias level; needs the variable top
* the one list: the decks save and print it, and the post script pairs its names
* the drawn core is simulated from its flat extraction, where CCII2's QFG is xccii2_qfg
.control
set qfg_nodes = ( v({$top}.xbias.gp) v({$top}.xbias.vbpq) v({$top}.xccii1.qfg) v({$top}.ib1) v({$top}.xcore.xccii2_qfg) v({$top}.ib2) v({$top}.xcore.xnet_cg) v({$top}.xcore.xnet_vg) )
.endc
