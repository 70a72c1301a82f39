* volant_ccii1: class AB CCII+ input conveyor (virtual ground at IIN), RT || Cc on Z
.subckt volant_ccii1 VDD VSS Y X XS Z REF IB PD PDB CLAMP CLAMPB

* local bias from IB (10 uA in)
XMB IB IB VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4  $ 10 uA diode, also the QFG bias VBN (2.5 um fingers)
XMC1 VBP IB FOOT VSS sg13_lv_nmos w=2.5u l=0.5u ng=1  $ 2.5 uA into the PMOS reference diode
XMPC VBP VBP VDD VDD sg13_lv_pmos w=0.5u l=3u ng=1  $ long diode, gate of the PMOS copy
XMPC2 VBNC VBP VDD VDD sg13_lv_pmos w=0.5u l=3u ng=1  $ 2.5 uA copy into the NMOS cascode diode
* wide-swing PMOS cascode bias: a cascode unit at its peak density under 2.5 uA x 60 kohm
XMC2 VBPC IB FOOT VSS sg13_lv_nmos w=2.5u l=0.5u ng=1  $ 2.5 uA
XRPW VDD PW VSS rppd w=0.5u l=115u  $ 60 kohm
XMPW VBPC VBPC PW VDD sg13_lv_pmos w=0.7u l=0.3u ng=1  $ cascode unit at 3.5 uA/um (70 uA peak), well on VDD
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
* holding element: one PMOS from QFG to IB, its gate and well at the mean of its
* ends, so its current is odd in QFG - IB and the gate does not creep under signal
XMH QFG HG IB HM sg13_lv_pmos w=4u l=1u ng=1  $ 8e-8 to 1.3e-7 S at every corner, corner under 20 kHz with C_bat
XMHA QFG HG HM HM sg13_lv_pmos w=0.5u l=1u ng=1  $ two weak halves set HM's DC at the mean
XMHB IB HG HM HM sg13_lv_pmos w=0.5u l=1u ng=1
XCH1 QFG HM cap_cmim w=5.77u l=5.77u
XCH2 HM IB cap_cmim w=5.48u l=5.48u
* XCH2 is smaller by HM's wire load, so HM sits at the mean at the signal too
XCHG HM HG cap_cmim w=8.16u l=8.16u  $ HG follows HM above about 1 kHz
XMHM HM HG HF HM sg13_lv_pmos w=0.15u l=10u ng=1  $ HF: HM without the signal
XCHF HF IB cap_cmim w=3.65u l=3.65u  $ 20 fF
XMHF VDD HF HV VSS sg13_lv_nmos w=2.5u l=1u ng=1  $ follower: V_GS tracks VBN, weak inversion
XMHS HV IB VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1  $ 50 nA, 1/200 of the IB diode
XMHT HV IB HG VSS sg13_lv_nmos w=0.15u l=10u ng=1  $ HG's DC from HV, about 1 Gohm

* QFG clamp with half-size dummy
XMCL QFG CLAMP IB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ passes the VBN level
XMCD QFG CLAMPB QFG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ half-size dummy, cancels injection
XMCG HG CLAMP HV VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ sets XMH's V_SG at wake: XMHT alone takes 0.5 ms

* Miller compensation, G to X
XRM G GM VSS rsil w=0.5u l=434u  $ nulling resistor 6 kohm; rsil holds it over the corners
XCM GM X cap_cmim w=24.5u l=24.5u  $ Miller capacitor 0.9 pF: the damper lowers Z at X; 52 deg at VR low, ff_hot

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
XSPB VBP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ PMOS copy off
XSNC VBNC PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ NMOS cascode gates to VSS
XSIB IB PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ bias diode and QFG to VSS
XSF FOOT PDB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ foot switch: opens the tail and bias legs (stack)

* estimated wire load
Cw_G G VSS 10f
Cw_D1 D1 VSS 5f
Cw_TAIL TAIL VSS 5f
Cw_QFG QFG VSS 5f
Cw_HM HM VSS 5f
Cw_HG HG VSS 2f
Cw_HF HF VSS 2f
Cw_HV HV VSS 2f
Cw_GM GM VSS 2f
Cw_DX DX VSS 3f
Cw_SPX SPX VSS 3f
Cw_SPZ SPZ VSS 3f
Cw_SNX SNX VSS 3f
Cw_SNZ SNZ VSS 3f
Cw_VBPC VBPC VSS 5f
Cw_VBP VBP VSS 5f
Cw_PW PW VSS 2f
Cw_VBNC VBNC VSS 5f
Cw_FOOT FOOT VSS 5f
.ends volant_ccii1
