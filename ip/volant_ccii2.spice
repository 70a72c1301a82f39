* volant_ccii2: class AB CCII+ follower for the feedback network, Z output on VDDO
.subckt volant_ccii2 VDD VSS VDDO Y X XS Z IB PD PDB CLAMP CLAMPB

* local bias from IB (10 uA in)
XMB IB IB VSS VSS sg13_lv_nmos w=20u l=0.5u ng=8
* 10 uA diode, also the QFG bias VBN (2.5 um units)
XMC1 VBPC IB FOOT VSS sg13_lv_nmos w=10u l=0.5u ng=4
* 5 uA into the PMOS cascode diode (4 units)
XMPC VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=3u ng=1
* long diode: VBPC about VDD - 0.75 V
XMPC2 VBNC VBPC VDD VDD sg13_lv_pmos w=1u l=3u ng=1
* 5 uA copy into the NMOS cascode diode
XMNC VBNC VBNC VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
* long diode: VBNC 0.8-0.9 V: sinks keep V_DS at 300 uA peaks

* error amplifier: NMOS pair, PMOS mirror load
* XS senses X where the level above joins them, so a loop probe can go between
XMT TAIL IB FOOT VSS sg13_lv_nmos w=560u l=0.5u ng=224
* 280 uA tail: 28 x the IB diode
XM1 D1 XS TAIL VSS sg13_lv_nmos w=30u l=0.5u ng=6
* X side, 140 uA; gm sets the follower speed
XM2 G Y TAIL VSS sg13_lv_nmos w=30u l=0.5u ng=6
* Y side, drives the PMOS gates
XML1 D1 D1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
* mirror load diode
XML2 G D1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
* mirror load output

* main PMOS mirror, driven
XMP1 SPX G VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8
* X side: 460 uA peak at V_SG 0.68 V (ss); 2.5 % at 3 sigma
XMP2 SPZ G VDDO VDDO sg13_lv_pmos w=80u l=0.5u ng=8
* Z side, matched to X
XMCP1 X VBPC SPX VDD sg13_lv_pmos w=80u l=0.3u ng=8
* X cascode
XMCP2 Z VBPC SPZ VDDO sg13_lv_pmos w=80u l=0.3u ng=8
* Z cascode

* NMOS quasi-floating-gate sinks, class AB
XMN1 SNX QFG VSS VSS sg13_lv_nmos w=55u l=0.5u ng=22
* X side: 22 units, 32 uA at tt; fewer fail THD at ff_hot
XMN2 SNZ QFG VSS VSS sg13_lv_nmos w=55u l=0.5u ng=22
* Z side, matched to X
XMCN1 X VBNC SNX VSS sg13_lv_nmos w=55u l=0.3u ng=22
* X cascode
XMCN2 Z VBNC SNZ VSS sg13_lv_nmos w=55u l=0.3u ng=22
* Z cascode
XCB G QFG cap_cmim w=36.5u l=36.5u
* C_bat 2 pF: couples 0.85 of the gate swing; its charge at wake comes from IB
* R_large: 8 weak PMOS in series, gates on VSS, one N-well on IB
* (V_SG = VBN tracks |Vth|: about 0.25 Gohm, every corner; see doc)
XMR1 QFG VSS R1 IB sg13_lv_pmos w=0.15u l=5u ng=1
XMR2 R1 VSS R2 IB sg13_lv_pmos w=0.15u l=5u ng=1
XMR3 R2 VSS R3 IB sg13_lv_pmos w=0.15u l=5u ng=1
XMR4 R3 VSS R4 IB sg13_lv_pmos w=0.15u l=5u ng=1
XMR5 R4 VSS R5 IB sg13_lv_pmos w=0.15u l=5u ng=1
XMR6 R5 VSS R6 IB sg13_lv_pmos w=0.15u l=5u ng=1
XMR7 R6 VSS R7 IB sg13_lv_pmos w=0.15u l=5u ng=1
XMR8 R7 VSS IB IB sg13_lv_pmos w=0.15u l=5u ng=1

* QFG clamp with half-size dummy
XMCL QFG CLAMP IB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* passes the VBN level
XMCD QFG CLAMPB QFG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* half-size dummy, cancels injection

* Miller compensation, G to X
XRM G GM VSS rppd w=1u l=6u
* nulling resistor 1.6 kohm: zero near the X pole
XCM GM X cap_cmim w=38.3u l=38.3u
* Miller capacitor 2.2 pF: 4 kohm + 1 pF case >= 45 deg (ss)

* sleep switches
XSG G PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* PMOS gates to VDD
XSD1 D1 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* load gates to VDD
XSPC VBPC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* cascode gates to VDD
XSNC VBNC PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* NMOS cascode gates to VSS
XSIB IB PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* bias diode and QFG to VSS
XSF FOOT PDB VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4
* foot switch: opens the tail and bias legs (stack)

* estimated wire load
Cw_G G VSS 10f
Cw_D1 D1 VSS 5f
Cw_TAIL TAIL VSS 5f
Cw_QFG QFG VSS 5f
Cw_GM GM VSS 2f
Cw_SPX SPX VSS 3f
Cw_SPZ SPZ VSS 3f
Cw_SNX SNX VSS 3f
Cw_SNZ SNZ VSS 3f
Cw_VBPC VBPC VSS 5f
Cw_VBNC VBNC VSS 5f
Cw_FOOT FOOT VSS 5f
.ends volant_ccii2
