* volant_ccii1: class AB CCII+ input conveyor (virtual ground at IIN), RT || Cc on Z
.subckt volant_ccii1 VDD VSS Y X XS Z REF IB PD PDB CLAMP CLAMPB

* local bias from IB (10 uA in)
XMB IB IB VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4  $ 10 uA diode, also the QFG bias VBN (2.5 um fingers)
XMC1 VBPC IB FOOT VSS sg13_lv_nmos w=2.5u l=0.5u ng=1  $ 2.5 uA into the PMOS cascode diode
XMPC VBPC VBPC VDD VDD sg13_lv_pmos w=0.5u l=3u ng=1  $ long diode: VBPC about VDD - 0.75 V
XMPC2 VBNC VBPC VDD VDD sg13_lv_pmos w=0.5u l=3u ng=1  $ 2.5 uA copy into the NMOS cascode diode
XMNC VBNC VBNC VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1  $ long diode: VBNC about 0.55 V

* error amplifier: NMOS pair, PMOS mirror load
* XS senses X where the level above joins them, so a loop probe can go between
XMT TAIL IB FOOT VSS sg13_lv_nmos w=40u l=0.5u ng=16  $ 40 uA tail, 4 units of the IB diode
XM1 D1 XS TAIL VSS sg13_lv_nmos w=160u l=1.25u ng=16  $ X side: 200 um2 for offset (kit NMOS 3.9 mV um)
XM2 G Y TAIL VSS sg13_lv_nmos w=160u l=1.25u ng=16  $ Y side, drives the PMOS gates
XML1 D1 D1 VDD VDD sg13_lv_pmos w=40u l=2.5u ng=4  $ mirror load diode, low gm for offset
XML2 G D1 VDD VDD sg13_lv_pmos w=40u l=2.5u ng=4  $ mirror load output

* main PMOS mirror, driven
XMP1 SPX G VDD VDD sg13_lv_pmos w=20u l=1u ng=4  $ X side: 25 uA quiescent, 70 uA peak sourced
XMP2 SPZ G VDD VDD sg13_lv_pmos w=20u l=1u ng=4  $ Z side, matched to X
XMCP1 X VBPC SPX VDD sg13_lv_pmos w=20u l=0.3u ng=4  $ X cascode
XMCP2 Z VBPC SPZ VDD sg13_lv_pmos w=20u l=0.3u ng=4  $ Z cascode

* NMOS quasi-floating-gate sinks, class AB
XMN1 SNX QFG VSS VSS sg13_lv_nmos w=25u l=0.5u ng=10  $ X side, 25 uA quiescent (10 units): gm for r_i
XMN2 SNZ QFG VSS VSS sg13_lv_nmos w=25u l=0.5u ng=10  $ Z side, matched to X
XMCN1 X VBNC SNX VSS sg13_lv_nmos w=25u l=0.3u ng=10  $ X cascode
XMCN2 Z VBNC SNZ VSS sg13_lv_nmos w=25u l=0.3u ng=10  $ Z cascode
XCB G QFG cap_cmim w=25.8u l=25.8u
* C_bat 1 pF, couples the PMOS gate swing
* R_large: 8 weak PMOS in series, gates on VSS, one N-well on IB
* (V_SG = VBN tracks |Vth|: about 0.5 Gohm, every corner; see doc)
XMR1 QFG VSS R1 IB sg13_lv_pmos w=0.15u l=10u ng=1
XMR2 R1 VSS R2 IB sg13_lv_pmos w=0.15u l=10u ng=1
XMR3 R2 VSS R3 IB sg13_lv_pmos w=0.15u l=10u ng=1
XMR4 R3 VSS R4 IB sg13_lv_pmos w=0.15u l=10u ng=1
XMR5 R4 VSS R5 IB sg13_lv_pmos w=0.15u l=10u ng=1
XMR6 R5 VSS R6 IB sg13_lv_pmos w=0.15u l=10u ng=1
XMR7 R6 VSS R7 IB sg13_lv_pmos w=0.15u l=10u ng=1
XMR8 R7 VSS IB IB sg13_lv_pmos w=0.15u l=10u ng=1

* QFG clamp with half-size dummy
XMCL QFG CLAMP IB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ passes the VBN level
XMCD QFG CLAMPB QFG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ half-size dummy, cancels injection

* Miller compensation, G to X
XRM G GM VSS rsil w=0.5u l=362u  $ nulling resistor 5 kohm; rsil holds it over the corners
XCM GM X cap_cmim w=22.4u l=22.4u  $ Miller capacitor 0.75 pF: the damper lowers Z at X; 54 deg tt, 58 ss

* transimpedance RT || Cc, Z to REF
XRT Z REF VSS rhigh w=0.5u l=300u  $ RT about 980 kohm: gain error at the low end of VR
XCC Z REF cap_cmim w=57.7u l=57.7u  $ Cc 5 pF: outer crossover 9 MHz at n = 15 under the damper's pole; T(100 kHz) 60

* damper on X: R_D + C_D to REF
XRD X DX VSS rsil w=1u l=207u  $ R_D 1.46 kohm: takes the input current r_i leaves above 20 MHz
XCD DX REF cap_cmim w=81.6u l=81.6u  $ C_D 10 pF: R_D acts above 11 MHz, no DC path on X

* sleep switches
XSG G PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ PMOS gates to VDD
XSD1 D1 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ load gates to VDD
XSPC VBPC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ cascode gates to VDD
XSNC VBNC PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ NMOS cascode gates to VSS
XSIB IB PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ bias diode and QFG to VSS
XSF FOOT PDB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ foot switch: opens the tail and bias legs (stack)

* estimated wire load
Cw_G G VSS 10f
Cw_D1 D1 VSS 5f
Cw_TAIL TAIL VSS 5f
Cw_QFG QFG VSS 5f
Cw_GM GM VSS 2f
Cw_DX DX VSS 3f
Cw_SPX SPX VSS 3f
Cw_SPZ SPZ VSS 3f
Cw_SNX SNX VSS 3f
Cw_SNZ SNZ VSS 3f
Cw_VBPC VBPC VSS 5f
Cw_VBNC VBNC VSS 5f
Cw_FOOT FOOT VSS 5f
.ends volant_ccii1
