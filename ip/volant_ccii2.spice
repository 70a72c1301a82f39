* volant_ccii2: class AB CCII+ follower for the feedback network, Z output on VDDO
.subckt volant_ccii2 VDD VSS VDDO Y X XS Z IB PD PDB CLAMP CLAMPB

* local bias from IB (10 uA in)
XMB IB IB VSS VSS sg13_lv_nmos w=65u l=0.5u ng=26  $ 10 uA diode, also the QFG bias VBN: sink units (2.5/0.5), 0.38 uA each
XMC1 VBP IB FOOT VSS sg13_lv_nmos w=32.5u l=0.5u ng=13  $ 5 uA into the PMOS reference diode (half the diode)
XMPC VBP VBP VDD VDD sg13_lv_pmos w=1u l=3u ng=1  $ long diode, gate of the PMOS copies
XMPC2 VBNC VBP VDD VDD sg13_lv_pmos w=1u l=3u ng=1  $ 5 uA copy into the NMOS cascode diode
* wide-swing PMOS cascode bias: a cascode unit at its peak density under 5 uA x 40 kohm,
* so the main PMOS keep 0.15 V at the 460 uA peak (ss_cold) and the cascodes the rest
XMC2 VBPC IB FOOT VSS sg13_lv_nmos w=32.5u l=0.5u ng=13  $ 5 uA
XRPW VDD PW VSS rppd w=0.5u l=77u  $ 40 kohm
XMPW VBPC VBPC PW VDD sg13_lv_pmos w=1u l=0.3u ng=1  $ cascode unit at 5 uA/um, well on VDD as theirs
XRNC VBNC VBND VSS rppd w=0.5u l=120u  $ 5 uA x 62 kohm: the sinks' V_DS above the cascodes' V_GS, any corner
XMNC VBND VBND VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1  $ cascode unit at its 300 uA peak density: VBNC tracks the cascodes' V_GS
XMPC3 TB VBP VDD VDD sg13_lv_pmos w=2.2u l=3u ng=1  $ 11 uA copy into the tail diode
XRTB TB VSS VSS rppd w=0.5u l=400u  $ 200 kohm bleed, 1 uA: ff_hot .op converges (fails without)
XMTD TB TB VSS VSS sg13_lv_nmos w=20u l=0.5u ng=8  $ tail diode (2.5/0.5 units); on VSS, not FOOT: FOOT must not reach TB in sleep

* error amplifier: NMOS pair, PMOS mirror load
* XS senses X where the level above joins them, so a loop probe can go between
XMT TAIL TB FOOT VSS sg13_lv_nmos w=560u l=0.5u ng=224  $ 250-280 uA tail: 22 x the tail diode (V_DS of the tail lower)
XM1 D1 XS TAIL VSS sg13_lv_nmos w=30u l=0.5u ng=6  $ X side, 140 uA; gm sets the follower speed
XM2 G Y TAIL VSS sg13_lv_nmos w=30u l=0.5u ng=6  $ Y side, drives the PMOS gates
XML1 D1 D1 VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12  $ mirror load diode: wide, so G reaches VDD - 0.1 V (sink peak at ff_hot)
XML2 G D1 VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12  $ mirror load output

* main PMOS mirror, driven
XMP1 SPX G VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8  $ X side: 460 uA peak at V_SG 0.68 V (ss); L 0.5: 1 um starves V_SD at the peak
XMP2 SPZ G VDDO VDDO sg13_lv_pmos w=80u l=0.5u ng=8  $ Z side, matched to X
XMCP1 X VBPC SPX VDD sg13_lv_pmos w=80u l=0.3u ng=8  $ X cascode
XMCP2 Z VBPC SPZ VDDO sg13_lv_pmos w=80u l=0.3u ng=8  $ Z cascode

* NMOS quasi-floating-gate sinks, class AB
XMN1 SNX QFG VSS VSS sg13_lv_nmos w=110u l=0.5u ng=44  $ X side: 44 units, 20 uA at tt; twice the old area (matching, less swing)
XMN2 SNZ QFG VSS VSS sg13_lv_nmos w=110u l=0.5u ng=44  $ Z side, matched to X
XMCN1 X VBNC SNX VSS sg13_lv_nmos w=55u l=0.3u ng=22  $ X cascode
XMCN2 Z VBNC SNZ VSS sg13_lv_nmos w=55u l=0.3u ng=22  $ Z cascode
XCB G QFG cap_cmim w=51.6u l=51.6u
* C_bat 4 pF: couples 0.85 of the gate swing to the wider sinks
* holding element: one PMOS from QFG to IB, its gate and well at the mean of its
* ends, so its current is odd in QFG - IB and the gate does not creep under signal
XMH QFG HG IB HM sg13_lv_pmos w=10u l=1u ng=1  $ 3e-7 S: more makes its peak current distort the coupling
XMHA QFG HG HM HM sg13_lv_pmos w=0.5u l=1u ng=1  $ two weak halves set HM's DC at the mean
XMHB IB HG HM HM sg13_lv_pmos w=0.5u l=1u ng=1
XCH1 QFG HM cap_cmim w=11.55u l=11.55u  $ 200 fF
XCH2 HM IB cap_cmim w=8.4u l=8.4u  $ 105 fF
* XCH2 is smaller by HM's load in the drawn core (about 90 fF to VSS, IB and its neighbours),
* so HM sits at the mean at the signal too; at 11.4 um HM followed 0.415 of QFG and THD fell
* by 2 to 3 dB on the extraction
XCHG HM HG cap_cmim w=25.8u l=25.8u  $ 1 pF: HG follows HM above about 1 kHz, past its 37 fF of wiring
XMHM HM HG HF HM sg13_lv_pmos w=0.15u l=10u ng=1  $ HF: HM without the signal
XCHF HF IB cap_cmim w=3.65u l=3.65u  $ 20 fF
XMHF VDD HF HV VSS sg13_lv_nmos w=2.5u l=1u ng=1  $ follower: V_GS tracks VBN, weak inversion
XMHS HV IB VSS VSS sg13_lv_nmos w=4u l=5u ng=1  $ 60 nA: sets XMH's V_SG, so its conductance
XMHT HV IB HG VSS sg13_lv_nmos w=0.15u l=10u ng=1  $ HG's DC from HV, about 1 Gohm

* QFG clamp with half-size dummy, onto a buffered copy of VBN
* Charging C_bat straight from IB drew IB's 10 uA at ss_cold and took the local bias down with it.
XMCL QFG CLAMP VCL VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ 1 um: QFG follows VCL within the interval; its release moves QFG by about 0.1 mV
XMCD QFG CLAMPB QFG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ half-size dummy, cancels injection
XMCG HG CLAMP HV VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ sets XMH's V_SG at wake: XMHT alone takes 0.5 ms

* clamp buffer: PMOS pair in unity gain from IB to VCL
* The mirror runs at VBN's density, so its diode and the output both sit at VBN and the pair's
* drains match; with a small mirror the buffer stood 3 to 9 mV off.
XMBT BT VBP VDD VDD sg13_lv_pmos w=2u l=3u ng=1  $ 10 uA tail, less at ss_cold, where it runs in triode
XMBA BD IB BT VDD sg13_lv_pmos w=16u l=2u ng=4  $ long: 0.4 mV of mismatch offset
XMBB VCL VCL BT VDD sg13_lv_pmos w=16u l=2u ng=4  $ matched to XMBA
XMBL1 BD BD VSS VSS sg13_lv_nmos w=32.5u l=0.5u ng=13  $ XMB's units at XMB's density
XMBL2 VCL BD VSS VSS sg13_lv_nmos w=32.5u l=0.5u ng=13  $ mirror output, matched to XMBL1

* Miller compensation, G to a follower of X
* C_M returns to a source follower of X, not to X: Z copies every current of X's devices, and
* C_M's current on X made a zero at (1 + n) / (2 pi R2 C_X), near 9 MHz at n = 0
XMFB FD X XF VSS sg13_lv_nmos w=120u l=0.5u ng=48  $ X follower: its 1/gm, 0.55 kohm at every corner, is the nulling resistor
XMFS XF IB VSS VSS sg13_lv_nmos w=390u l=0.5u ng=156  $ 156 units of the IB diode: 53 (ss_cold) to 94 uA (ff_hot)
XSFB FD PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1  $ follower off in sleep
XCM G XF cap_cmim w=48.3u l=48.3u  $ Miller capacitor 3.5 pF: 53 deg at n = 0, VR low, ff_hot

* sleep switches
XSG G PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ PMOS gates to VDD
XSD1 D1 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ load gates to VDD
XSPC VBPC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ cascode gates to VDD
XSPB VBP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ PMOS copies off
XSNC VBNC PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ NMOS cascode gates to VSS
XSIB IB PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ bias diode and QFG to VSS
XSTB TB PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ tail diode to VSS
XSF FOOT PDB VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4  $ foot switch: opens the tail and bias legs (stack)

* estimated wire load
Cw_G G VSS 10f
Cw_D1 D1 VSS 5f
Cw_TAIL TAIL VSS 5f
Cw_QFG QFG VSS 5f
Cw_HM HM VSS 90f
Cw_HG HG VSS 37f
Cw_HF HF VSS 2f
Cw_HV HV VSS 2f
Cw_XF XF VSS 5f
Cw_FD FD VSS 2f
Cw_SPX SPX VSS 3f
Cw_SPZ SPZ VSS 3f
Cw_SNX SNX VSS 3f
Cw_SNZ SNZ VSS 3f
Cw_VBPC VBPC VSS 5f
Cw_VBP VBP VSS 5f
Cw_PW PW VSS 2f
Cw_VBNC VBNC VSS 5f
Cw_TB TB VSS 5f
Cw_VCL VCL VSS 5f
Cw_BD BD VSS 3f
Cw_BT BT VSS 2f
Cw_FOOT FOOT VSS 5f
.ends volant_ccii2
