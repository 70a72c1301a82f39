* quasi-floating gates against their bias levels at the operating point, in mV
* needs the variable top: the hierarchical name of the macro's analog part
.control
let qfg_ref_mv = 1000 * abs(v({$top}.xbias.gp) - v({$top}.xbias.vbpq))
let qfg_ccii1_mv = 1000 * abs(v({$top}.xccii1.qfg) - v({$top}.ib1))
let qfg_ccii2_mv = 1000 * abs(v({$top}.xcore.xccii2.qfg) - v({$top}.ib2))
let qfg_network_mv = 1000 * abs(v({$top}.xcore.xnet.cg) - v({$top}.xcore.xnet.vg))
let qfg_op_error_mv = qfg_ref_mv
if qfg_ccii1_mv > qfg_op_error_mv
  let qfg_op_error_mv = qfg_ccii1_mv
end
if qfg_ccii2_mv > qfg_op_error_mv
  let qfg_op_error_mv = qfg_ccii2_mv
end
if qfg_network_mv > qfg_op_error_mv
  let qfg_op_error_mv = qfg_network_mv
end
echo "qfg_ref_mv = $&qfg_ref_mv"
echo "qfg_ccii1_mv = $&qfg_ccii1_mv"
echo "qfg_ccii2_mv = $&qfg_ccii2_mv"
echo "qfg_network_mv = $&qfg_network_mv"
echo "qfg_op_error_mv = $&qfg_op_error_mv"
.endc
