volant-conveyor core_gain: the drawn core at n = 15, VR at the top, with X1 and Y2 driven as in use
.param n=15 vr={vdd}

* supplies; VDDO has its own source, as outside the macro
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vbench vbench 0 {vdd}
Vmid mid 0 {vdd/2}

* load: 500 ohm and 0.3 pF to VDD/2; Vload reads the current into IOUT
Vload load iout 0
Rload load mid 500
Cload load mid 0.3p

* VR through the control line's own resistance
Vvr vr_src 0 {vr}
Rvr vr_src vr 1k

* REF at 0.55 VDD through the REF buffer's impedance. X1 follows REF, as CCII1 makes it do with
* its Y input on REF, and Vx1 reads the current through R2
Vrefsrc ref_src 0 {0.55*vdd}
Rref ref_src ref 20
Vx1 x1 ref 0

* Y2 as Z1 drives it: CCII1's Z node at the REF level, through its transimpedance
Vy2 y2_src 0 dc {0.55*vdd} ac 1m
Ry2 y2_src y2 1k

* bias currents from the bias block's PMOS cascodes
Iib2 vdd ib2 dc 10u
Cib2 ib2 0 0.5p
Iib3 vdd ib3 dc 10u
Cib3 ib3 0 0.5p

* n = 15 and awake: gain, power-down and clamp lines through kit buffers
Vgain gain_src 0 {vdd}
Xbg0 g0 gain_src vbench 0 sg13g2_buf_1
Xbg1 g1 gain_src vbench 0 sg13g2_buf_1
Xbg2 g2 gain_src vbench 0 sg13g2_buf_1
Xbg3 g3 gain_src vbench 0 sg13g2_buf_1
Vpd pd_src 0 0
Vpdb pdb_src 0 {vdd}
Vclamp clamp_src 0 0
Vclampb clampb_src 0 {vdd}
Xbpd pd pd_src vbench 0 sg13g2_buf_1
Xbpdb pdb pdb_src vbench 0 sg13g2_buf_1
Xbclamp clamp clamp_src vbench 0 sg13g2_buf_1
Xbclampb clampb clampb_src vbench 0 sg13g2_buf_1

* X2, X2_S and X2_N joined, as the level above joins them
Xcore vdd 0 vddo y2 x1 ref iout vr g0 g1 g2 g3 ib2 ib3 pd pdb clamp clampb x2 x2 x2 volant_core

.control
set num_threads=1
option numdgt=7

* both quasi-floating gates on their bias levels before the circuit is linearised
op
let qfg_ccii2 = abs(v(xcore.xccii2.qfg) - v(ib2))
let qfg_network = abs(v(xcore.xnet.cg) - v(xcore.xnet.vg))
let core_qfg_op_error_mv = 500 * (qfg_ccii2 + qfg_network + abs(qfg_ccii2 - qfg_network))
print core_qfg_op_error_mv
let x2_offset_mv = 1000 * (v(x2) - v(y2))
print x2_offset_mv

* the units' gate lines follow X2 through the coupling devices; both swings against REF
ac dec 20 10k 100meg
let swing = mag(v(x2) - v(ref))
let a_r2 = mag(v(xcore.xnet.lr) - v(ref)) / swing
let a_r1 = mag(v(xcore.xnet.l3) - v(ref)) / swing
meas ac gate_coupling find a_r2 at=1meg
meas ac gate_coupling_r1 find a_r1 at=1meg

* CCII2's holding element at 1 MHz, all against IB: HM at the mean of QFG and IB (0.5), HG
* following HM (1), HF without the signal (0), and XMH's V_SG swing over QFG's
let hold_dq = v(xcore.xccii2.qfg) - v(ib2)
let hold_hm_a = mag((v(xcore.xccii2.hm) - v(ib2)) / hold_dq)
let hold_hg_a = mag((v(xcore.xccii2.hg) - v(ib2)) / (v(xcore.xccii2.hm) - v(ib2)))
let hold_hf_a = mag((v(xcore.xccii2.hf) - v(ib2)) / (v(xcore.xccii2.hm) - v(ib2)))
let hold_vsg_a = mag((v(xcore.xccii2.hm) - v(xcore.xccii2.hg)) / hold_dq)
meas ac hold_hm find hold_hm_a at=1meg
meas ac hold_hg find hold_hg_a at=1meg
meas ac hold_hf find hold_hf_a at=1meg
meas ac hold_vsg find hold_vsg_a at=1meg

* current gain of the core: IOUT over the current through R2, against 1 + n = 16
let error_db = db(mag(i(vload)) / mag(i(vx1)) / 16)
meas ac core_gain_error_db find error_db at=100k
meas ac core_gain_error_10mhz_db find error_db at=10meg
.endc
.end
