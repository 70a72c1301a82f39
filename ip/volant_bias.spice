* volant_bias: cascode bias from IREF, REF divider and class AB REF buffer
.subckt volant_bias VDD VSS IREF PD PDB CLAMP CLAMPB REF IB1 IB2 IB3 REFS

* NMOS reference, self-biased cascode (R sets the bottom device's Vds)
XMN1 n1 G VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1  $ 10 uA, moderate inversion, L for ro
XMN2 G IREF n1 VSS sg13_lv_nmos w=10u l=0.5u ng=2  $ cascode, gate on the top of R
XRN IREF G VSS rhigh w=0.5u l=4u  $ ~13 kohm; with XMN2 four times wider, XMN1 keeps ~0.2 V of Vds

* NMOS copy into the PMOS reference branch
XMN3 n3 G VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1  $ unit copy of XMN1
XMN4 VBPC IREF n3 VSS sg13_lv_nmos w=10u l=0.5u ng=2  $ unit copy of XMN2

* PMOS reference, self-biased cascode
XMP1R p1 VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=4  $ 10 uA, weak inversion: saturated at ~0.1 V
XMP2R VBP VBPC p1 VDD sg13_lv_pmos w=20u l=0.5u ng=4  $ cascode
XRP VBP VBPC VSS rhigh w=0.5u l=4u  $ ~13 kohm: ~0.14 V of Vsd on the mirror devices, IB up to VDD - 0.2 V

* output current sources IB1..IB3, each a copy of the PMOS reference
XMP11 p11 VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMP12 IB1 VBPC p11 VDD sg13_lv_pmos w=20u l=0.5u ng=4
XMP21 p21 VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMP22 IB2 VBPC p21 VDD sg13_lv_pmos w=20u l=0.5u ng=4
XMP31 p31 VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMP32 IB3 VBPC p31 VDD sg13_lv_pmos w=20u l=0.5u ng=4

* low-overdrive NMOS line GL for the REF buffer's sinks
* G's copies keep 0.14 V of V_dsat at ss_cold and 0.21 V at ff_hot; GL's keep 0.10 and 0.15 V
XMP41 p41 VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=2  $ 5 uA, half a reference copy
XMP42 GL VBPC p41 VDD sg13_lv_pmos w=10u l=0.5u ng=2
XMNL GL GL VSS VSS sg13_lv_nmos w=10u l=2u ng=2  $ 0.25 uA/um, weak inversion

* NMOS copies for the REF buffer
XMNT nt G VSS VSS sg13_lv_nmos w=1u l=1u ng=1  $ 4 uA error amplifier tail
XMNS VG1 GL VSS VSS sg13_lv_nmos w=6u l=2u ng=1  $ 3 uA follower sink, VG1 is 0.12 V at ss_cold
XMNB GN GL VSS VSS sg13_lv_nmos w=50u l=2u ng=10  $ 25 uA through XM1; L = 2 for a low conductance on GN
XMNQ VBPQ G VSS VSS sg13_lv_nmos w=2.6u l=1u ng=1  $ 12.5 uA into the source bias diode

* REF divider, 11 of 20 equal units to VSS (0.55 VDD)
XMDS dtop PD VDD VDD sg13_lv_pmos w=10u l=0.3u ng=2  $ sleep switch, ~1 kohm against 300 kohm (4 uA)
XRD1 dtop d1 VSS rhigh w=1u l=10u
XRD2 d1 d2 VSS rhigh w=1u l=10u
XRD3 d2 d3 VSS rhigh w=1u l=10u
XRD4 d3 d4 VSS rhigh w=1u l=10u
XRD5 d4 d5 VSS rhigh w=1u l=10u
XRD6 d5 d6 VSS rhigh w=1u l=10u
XRD7 d6 d7 VSS rhigh w=1u l=10u
XRD8 d7 d8 VSS rhigh w=1u l=10u
XRD9 d8 VDIV VSS rhigh w=1u l=10u
XRD10 VDIV d10 VSS rhigh w=1u l=10u
XRD11 d10 d11 VSS rhigh w=1u l=10u
XRD12 d11 d12 VSS rhigh w=1u l=10u
XRD13 d12 d13 VSS rhigh w=1u l=10u
XRD14 d13 d14 VSS rhigh w=1u l=10u
XRD15 d14 d15 VSS rhigh w=1u l=10u
XRD16 d15 d16 VSS rhigh w=1u l=10u
XRD17 d16 d17 VSS rhigh w=1u l=10u
XRD18 d17 d18 VSS rhigh w=1u l=10u
XRD19 d18 d19 VSS rhigh w=1u l=10u
XRD20 d19 VSS VSS rhigh w=1u l=10u
XCD VDIV VSS cap_cmim w=25u l=25u  $ ~0.9 pF, divider noise corner ~6 MHz

* error amplifier, NMOS pair, REF on the output side
XMEA ed VDIV nt VSS sg13_lv_nmos w=8u l=1u ng=1
XMEB E REFS nt VSS sg13_lv_nmos w=8u l=1u ng=1  $ weak inversion, tail keeps 0.15 V at ss_cold
XMEL1 ed ed VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMEL2 E ed VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XCE E ez cap_cmim w=20u l=20u
XRZ ez VSS VSS rhigh w=0.5u l=24u
* 0.6 pF with a ~80 kohm lead: above ~3 MHz the amplifier adds a flat
* gain in phase with XM1, which halves REF's impedance at 15 MHz

* level shift to the gate of XM1 (0.1 to 0.4 V over corners)
XMSW sfd PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ sleep switch in the follower's drain
XMSF sfd E VG1 VSS sg13_lv_nmos w=2u l=1u ng=1  $ 3 uA follower, L = 1 lifts E above the pair's tail at ff_hot
XCG VG1 VSS cap_cmim w=18u l=18u  $ ~0.5 pF holds the gate of XM1 still at the inner loop's crossover

* output stage: XM1 senses REF (common gate), its drain drives the sink XM2
* REFS is REF's sense side, joined to REF by the level above; a loop probe goes between
XM1 GN VG1 REFS REFS sg13_lv_pmos w=50u l=0.3u ng=10  $ weak inversion, well on REF: L = 0.3 has the lowest Vsg at ss_cold
XM2 REF GN VSS VSS sg13_lv_nmos w=100u l=0.2u ng=20  $ sinks 460 uA with GN at 0.50 V at ss_cold (L = 0.13 has a higher Vth)

* quasi-floating PMOS source
XMP REF GP VDD VDD sg13_lv_pmos w=14u l=0.13u ng=7  $ 7 x XMPQ: ~90 uA quiescent (XM1 + XM2), 300 uA peaks
XMPQ VBPQ VBPQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ one finger of XMP, 0.26 um2 for 6 % per sigma
XCB GN GP cap_cmim w=24.5u l=24.5u
* C_bat ~0.9 pF, >10 x the gate of XMP; scaled with XMH so their corner stays put
* holding element: one PMOS from GP to VBPQ, its gate and well at the mean of its
* ends, so its current is odd in GP - VBPQ and GP does not creep under signal
XMH GP HG VBPQ HM sg13_lv_pmos w=0.3u l=2u ng=1  $ 1/77 of XMHD: 1.4e-7 to 2.4e-7 S at 60 nA, about 1.5 x that at 90 nA
XMHA GP HG HM HM sg13_lv_pmos w=0.15u l=10u ng=1  $ two weak halves set HM's DC at the mean
XMHB VBPQ HG HM HM sg13_lv_pmos w=0.15u l=10u ng=1
XCH1 GP HM cap_cmim w=5.77u l=5.77u  $ 50 fF
XCH2 HM VBPQ cap_cmim w=4.76u l=4.76u
* XCH2 is smaller by the wire load and the buffer's input on HM (trimmed at tt), so HM
* sits at the mean at the signal too
* unity buffer from HM to HN, then a PMOS diode at a fixed current: HG = HM - V_SG(XMHD)
XMHOT HT G VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1  $ 1 uA tail
XMHO1 HO HM HT VSS sg13_lv_nmos w=4u l=1u ng=1  $ weak inversion: the tail keeps 0.1 V at ss_cold
XMHO2 HN HN HT VSS sg13_lv_nmos w=4u l=1u ng=1
XMHL1 HO HO VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMHL2 HN HO VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMHD HN HG HG HN sg13_lv_pmos w=23u l=2u ng=1  $ well on its source, as XMH's on HM
XMHS HG G VSS VSS sg13_lv_nmos w=0.225u l=10u ng=1  $ 90 nA through XMHD
* 90 nA, not 60: with XM2 at 100 um GP's swing is more one-sided, and at 60 nA the
* other leakage on GP held it 3.3 mV high over a long tone at tt

* clamp on CLAMP, half-size dummies on GP, PMOS wells on the bias side
XMCN GP CLAMP VBPQ VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMCP GP CLAMPB VBPQ VBPQ sg13_lv_pmos w=2u l=0.13u ng=1
* both halves are needed at ss_cold, where VBPQ sits mid-supply;
* C_bat charges through them in ~30 ns when GN rises at wake-up
XMCND GP CLAMPB GP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCPD GP CLAMP GP VBPQ sg13_lv_pmos w=1u l=0.13u ng=1

* snubber: keeps the inner loop stable when R1 is off (n = 0)
XRS REF ns VSS rsil w=2u l=140u  $ 500 ohm; rsil, since rppd on a node without DC lost the .op at 85 C
XCS ns VSS cap_cmim w=80u l=80u  $ ~10 pF, zero near 32 MHz
* 500 ohm, not 250: with GN's lower conductance the loop's phase at n = 0 dipped to -187 deg
* near 30 MHz at ss_cold while its gain was still 9; now -176 deg

* sleep: IREF shunt, bias lines to their off rails
XMSH IREF PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ 10 uA at ~3 mV
XMOG G PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOGL GL PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOP1 VBP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOP2 VBPC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOQ VBPQ PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOL ed PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMOE E PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* E goes high, not low: a low E leaves the pair as a leaking
* NMOS between ed and E; high, the 4 uA tail is the only path
XMOV VG1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMON GN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOR REF PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* estimated wire load
Cw_G G VSS 10f
Cw_n1 n1 VSS 2f
Cw_n3 n3 VSS 2f
Cw_VBP VBP VSS 10f
Cw_VBPC VBPC VSS 10f
Cw_p1 p1 VSS 2f
Cw_p11 p11 VSS 2f
Cw_p21 p21 VSS 2f
Cw_p31 p31 VSS 2f
Cw_p41 p41 VSS 2f
Cw_GL GL VSS 10f
Cw_VBPQ VBPQ VSS 5f
Cw_nt nt VSS 2f
Cw_ed ed VSS 3f
Cw_E E VSS 5f
Cw_ez ez VSS 3f
Cw_sfd sfd VSS 2f
Cw_VG1 VG1 VSS 5f
Cw_GN GN VSS 10f
Cw_GP GP VSS 5f
Cw_HM HM VSS 5f
Cw_HG HG VSS 2f
Cw_HN HN VSS 2f
Cw_HO HO VSS 2f
Cw_HT HT VSS 2f
Cw_ns ns VSS 5f
Cw_dtop dtop VSS 3f
Cw_VDIV VDIV VSS 5f
Cw_d1 d1 VSS 2f
Cw_d2 d2 VSS 2f
Cw_d3 d3 VSS 2f
Cw_d4 d4 VSS 2f
Cw_d5 d5 VSS 2f
Cw_d6 d6 VSS 2f
Cw_d7 d7 VSS 2f
Cw_d8 d8 VSS 2f
Cw_d10 d10 VSS 2f
Cw_d11 d11 VSS 2f
Cw_d12 d12 VSS 2f
Cw_d13 d13 VSS 2f
Cw_d14 d14 VSS 2f
Cw_d15 d15 VSS 2f
Cw_d16 d16 VSS 2f
Cw_d17 d17 VSS 2f
Cw_d18 d18 VSS 2f
Cw_d19 d19 VSS 2f
.ends volant_bias
