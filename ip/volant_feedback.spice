* volant_feedback: triode PMOS feedback network with VR gate driver
.subckt volant_feedback VDD VSS X1 X2 REF VR G0 G1 G2 G3 IB PD PDB CLAMP CLAMPB

* bias input
XMNB IB IB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA diode, keeps IB above 0.35 V at ff
XMNBS IB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ sleep pull-down
XMNT PB IB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA, 1:1 copy

* PMOS copies of the bias current, 1.25 uA per 2/2 um finger
XMPC SD PD VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2  $ source switch, long for leakage
XMPB PB PB SD VDD sg13_lv_pmos w=16u l=2u ng=8  $ 10 uA diode
XMNSS PB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ sleep pull-down
XMPCT ST PD VDD VDD sg13_lv_pmos w=5u l=0.5u  $ switches scaled with their copies
XMPT TAILS PB ST VDD sg13_lv_pmos w=10u l=2u ng=5  $ steered share, 6.25 uA
XMPCF SF PD VDD VDD sg13_lv_pmos w=3u l=0.5u
XMPF SINKG PB SF VDD sg13_lv_pmos w=6u l=2u ng=3  $ floor, 3.75 uA: R2 at VR = 0 V is 1.7 times its top value
XMPCL SL PD VDD VDD sg13_lv_pmos w=2u l=0.5u
XMPL VL PB SL VDD sg13_lv_pmos w=4u l=2u ng=2  $ 2.5 uA into the level resistor

* VR against a level from the bias, not from VDD or REF
XRL2 VL VSS VSS rppd w=0.5u l=231u  $ 120 kohm: V_L = 0.3 V, tracks the degeneration below
XMPA SINKG VL NA TAILS sg13_lv_pmos w=10u l=0.5u ng=2  $ level side feeds the sink diode
XMPV VSS VR NV TAILS sg13_lv_pmos w=10u l=0.5u ng=2  $ VR side dumps
XRSA NA TAILS VSS rppd w=0.5u l=31u  $ 16 kohm each side: linear over V_L +- 0.1 V
XRSV NV TAILS VSS rppd w=0.5u l=31u

* sink, half the sink diode's current
XMND SINKG SINKG SND VSS sg13_lv_nmos w=20u l=1u ng=4  $ 10 uA at VR top, 3.75 uA at the floor
XMNDW SND VDD VSS VSS sg13_lv_nmos w=5u l=0.13u  $ copies the sink switch drop
XMNDS SINKG PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ sleep pull-down
XMNS RD SINKG SNS VSS sg13_lv_nmos w=10u l=1u ng=2  $ 5 uA at VR top: R2 near 2.9 kohm at ss_cold, for the outer margin
XMNSW SNS VDD VSS VSS sg13_lv_nmos w=2.5u l=0.13u  $ same drop as MNDW

* replica, servoed: its drain sits a follower's V_GS above V_G, so the sink stays saturated
* even where V_G is a few tens of millivolts above VSS (ss_cold)
XMPR RD VG REF REF sg13_lv_pmos w=9u l=1.5u ng=1  $ one unit finger, sets the overdrive
XMPFS FD PD VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2  $ sleep cut for both followers, long for leakage
XMF FD RD VG VSS sg13_lv_nmos w=5u l=0.5u ng=1  $ follower, weak inversion for a low V_GS
XCRD RD VSS cap_cmim w=51.6u l=51.6u  $ 4 pF MIM: dominant pole near 3 MHz, no gate leakage
XMNP VG SINKG SNP VSS sg13_lv_nmos w=5u l=1u ng=1  $ follower load, 2.5 uA at VR top
XMNPW SNP VDD VSS VSS sg13_lv_nmos w=1.25u l=0.13u

* wake boost: while CLAMP = 1 a 12x load slews CG, clamped to VG, and a 12x follower joins
* so that the follower's V_GS, the replica's V_SD and with them V_G do not move
XMNB4 VG SINKG SNB VSS sg13_lv_nmos w=60u l=1u ng=12  $ 30 uA while clamped
XMNBW SNB CLAMP VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3  $ source switch, 12x the load's
XMPFB FB CLAMPB FD VDD sg13_lv_pmos w=16u l=0.13u ng=2  $ behind the sleep cut: CLAMP is high in sleep
XMFB FB RD VG VSS sg13_lv_nmos w=60u l=0.5u ng=12  $ 12 follower fingers

* common gate node
XRL VG CG VSS rhigh w=0.5u l=147u  $ 0.4 Mohm: unit gate leakage drops under 5 mV; 30 kHz corner with the gate node
XMCL CG CLAMP VG VSS sg13_lv_nmos w=0.5u l=0.13u  $ clamp
XMCD1 CG CLAMPB CG VSS sg13_lv_nmos w=0.25u l=0.13u  $ half-size dummy
XMCD2 VG CLAMPB VG VSS sg13_lv_nmos w=0.25u l=0.13u  $ half-size dummy

* gain decode, forced on in sleep so no gate line sits at VDD
XMR0P NR0 G0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ static logic, sized for leakage
XMQ0P ONB0 PD NR0 VDD sg13_lv_pmos w=0.3u l=0.5u
XMR0N ONB0 G0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQ0N ONB0 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI0P ON0 ONB0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMI0N ON0 ONB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ the one NMOS left off in sleep
XMR1P NR1 G1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMQ1P ONB1 PD NR1 VDD sg13_lv_pmos w=0.3u l=0.5u
XMR1N ONB1 G1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQ1N ONB1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI1P ON1 ONB1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMI1N ON1 ONB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR2P NR2 G2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMQ2P ONB2 PD NR2 VDD sg13_lv_pmos w=0.3u l=0.5u
XMR2N ONB2 G2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQ2N ONB2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI2P ON2 ONB2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMI2N ON2 ONB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR3P NR3 G3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMQ3P ONB3 PD NR3 VDD sg13_lv_pmos w=0.3u l=0.5u
XMR3N ONB3 G3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQ3N ONB3 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI3P ON3 ONB3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMI3N ON3 ONB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* gate line switches, scaled with the group so every line has the same RC
XMSR LR VDD CG VSS sg13_lv_nmos w=0.5u l=0.13u  $ R2 line, always on
XMOR LR VDD VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ off, matches the group lines
XMS0 L0 ON0 CG VSS sg13_lv_nmos w=0.5u l=0.13u  $ 0.5 um per unit
XMO0 L0 ON0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ 0.3 um per unit, long for low leakage
XMS1 L1 ON1 CG VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMO1 L1 ON1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
XMS2 L2 ON2 CG VSS sg13_lv_nmos w=2u l=0.13u ng=4
XMO2 L2 ON2 VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=4
XMS3 L3 ON3 CG VSS sg13_lv_nmos w=4u l=0.13u ng=8
XMO3 L3 ON3 VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=8

* gate coupling to X2, one cap per unit so the ratio holds at every n
XK0 X2 LR X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2  $ gate at 0.607 of X2, see note
XK1 X2 L0 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK2 X2 L1 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK3 X2 L1 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK4 X2 L2 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK5 X2 L2 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK6 X2 L2 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK7 X2 L2 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK8 X2 L3 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK9 X2 L3 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK10 X2 L3 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK11 X2 L3 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK12 X2 L3 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK13 X2 L3 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK14 X2 L3 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2
XK15 X2 L3 X2 REF sg13_lv_pmos w=14.2u l=1.5u ng=2

* units, 54 um2 each for 1.5 % at 3 sigma at 60 mV
XU0 X2 LR X1 REF sg13_lv_pmos w=36u l=1.5u ng=4  $ R2
XU1 X2 L0 REF REF sg13_lv_pmos w=36u l=1.5u ng=4  $ R1 group 1
XU2 X2 L1 REF REF sg13_lv_pmos w=36u l=1.5u ng=4  $ R1 group 2
XU3 X2 L1 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU4 X2 L2 REF REF sg13_lv_pmos w=36u l=1.5u ng=4  $ R1 group 4
XU5 X2 L2 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU6 X2 L2 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU7 X2 L2 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU8 X2 L3 REF REF sg13_lv_pmos w=36u l=1.5u ng=4  $ R1 group 8
XU9 X2 L3 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU10 X2 L3 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU11 X2 L3 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU12 X2 L3 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU13 X2 L3 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU14 X2 L3 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XU15 X2 L3 REF REF sg13_lv_pmos w=36u l=1.5u ng=4
XUD1 REF VDD REF REF sg13_lv_pmos w=36u l=1.5u ng=4  $ end dummy
XUD2 REF VDD REF REF sg13_lv_pmos w=36u l=1.5u ng=4  $ end dummy

* estimated wire load
Cw_VG VG VSS 10f
Cw_CG CG VSS 10f
Cw_PB PB VSS 5f
Cw_SD SD VSS 2f
Cw_ST ST VSS 2f
Cw_SF SF VSS 2f
Cw_SL SL VSS 2f
Cw_TAILS TAILS VSS 3f
Cw_VL VL VSS 5f
Cw_NA NA VSS 2f
Cw_NV NV VSS 2f
Cw_SINKG SINKG VSS 3f
Cw_RD RD VSS 3f
Cw_FD FD VSS 2f
Cw_FB FB VSS 3f
Cw_SNP SNP VSS 2f
Cw_SND SND VSS 2f
Cw_SNS SNS VSS 2f
Cw_SNB SNB VSS 3f
Cw_LR LR VSS 3f
Cw_L0 L0 VSS 3f
Cw_L1 L1 VSS 5f
Cw_L2 L2 VSS 8f
Cw_L3 L3 VSS 15f
.ends volant_feedback
