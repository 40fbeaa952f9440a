* PIENAR start-up and ready
.subckt pienar_startup VDD VSS PD PDB VB VBN VBP VBC VBPI READY PORN

* LOGIC SUPPLY
* The gates that read the conditions and drive the kicks and READY sit on
* VDDS, which PD cuts. In power-down at ff and 70 C their NMOS leaked,
* through gate tunnelling where an output held a long gate at VDD and
* through the off devices of 0.5 to 2 um, about 60 nA in all. Their outputs
* then fall to VSS, which keeps every kick off, and XRPD holds READY low.
XHDR vdds PD VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u        $ far stronger than the gates it feeds, small off

* TRICKLE
* A long PMOS stack sets a current that needs no running loop: about 30 nA
* at slow, 60 nA at typ and 80 nA at fast (scratch DC sweeps). Its NMOS diode
* gives the pull-downs that every sense node is judged against.
XPT1 pt1 PD VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u           $ gate on PD: no trickle in power-down
XPT2 pt2 VSS pt1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT3 pt3 VSS pt2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT4 pt4 VSS pt3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT5 pt5 VSS pt4 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT6 pt6 VSS pt5 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT7 pt7 VSS pt6 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT8 pt8 VSS pt7 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT9 pt9 VSS pt8 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT10 pt10 VSS pt9 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT11 pt11 VSS pt10 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPT12 tn VSS pt11 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNT tn tn VSS VSS sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ 2u wide, so copies of 0.5u and more track it

* REFLOOP SENSE
* A cascoded copy of one loop branch outpulls the trickle's copy many times
* once refloop runs. It senses current, because a dead loop leaves V_B at a
* leakage level near 0.1 V at ff and 70 C. Its cascode matters too: with VBC
* stuck at VDD the diode VBP floats to mid-rail, and a plain copy read that
* as a running loop.
XRS rs VBP VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSC sr VBC rs VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as the branch's cascode, or it overreads a stuck VBC
XRT sr tn VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ an eighth of the trickle, wide enough to track NT
XRD sr PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ power-down: refloop reads as stopped
XRIP srb sr vdds VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ long inverter, little crowbar at mid-rail
XRIN srb sr VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* REFLOOP KICK
* The kick waits for both supply conditions. Each kick is a short device,
* whose high threshold keeps its leakage off the loop nodes, over a long one
* that caps the kick.
XKRP1 k1 sr vdds VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ NOR gates drive only kick gates
XKRP2 k2 fb k1 VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKRP3 kr gb k2 VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKRN1 kr sr VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKRN2 kr fb VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKRN3 kr gb VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKP VBP kr kp VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKPL kp kr kd VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKC VBC kr kc VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKCL kc kr kd VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* A kick to VSS left VBP near 0 V below the PMOS threshold, and the mirror
* then switched on at once as the slow ramp crossed it, which stalled the
* solver at slow. The diode holds the kicked nodes above an NMOS threshold.
XKD kd kd VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* KICK REST LEVEL
* Between kicks the middle nodes of each kick stack floated, and the edge
* that ended a kick left them up to 33 mV below VSS. They crept back over
* milliseconds, and the kick's leakage into VBP and VBC moved isrc by 0.4%
* for as long (startup bench at slow, 10 us ramp against a 1 us edge). They
* now rest at VSS. A rest on the trickle diode, near 0.2 V, stalled the
* solver on the 1 ms ramp at typ and fast.
XKRIP krb kr vdds VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u       $ long inverter, as the sense inverters
XKRIN krb kr VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKPR kp krb VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ long, only holds a rest level
XKCR kc krb VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ISRC SENSE
XPI1 pi VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ eight output units, about 18 nA
XPI2 pi VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI3 pi VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI4 pi VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI5 pi VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI6 pi VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI7 pi VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI8 pi VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPIC si VBC pi VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT si tn VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ a sixteenth of the trickle
XID si PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ power-down: isrc reads as stopped
XIP ki si vdds VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XIN ki si VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* ISRC KICK
* It also waits for refloop, because isrc cannot hold without V_B.
XKQP1 q1 si vdds VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKQP2 q2 fb q1 VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKQP3 kq srb q2 VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKQN1 kq si VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKQN2 kq fb VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKQN3 kq srb VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Below about 0.45 V the sense nodes float to "running" and the kick fired
* and released on a slow ramp, which stalled the solver. XKIV passes it only
* once V_B is up.
XKI VBPI kq kb VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKIL kb kq kv VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKIV kv VB VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ stronger than the limiter once V_B runs
XKQIP kqb kq vdds VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKQIN kqb kq VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKBR kb kqb VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ rest at VSS, as the refloop kick

* SUPPLY CONDITION
* A divider of a short PMOS diode, a long limiter and a short NMOS diode is
* read against the trickle on F and gates the kicks. Below about 0.5 V the
* trickle falls faster than the two-diode divider, so F reads as met there
* (startup bench at typ). READY therefore also needs the headroom condition.
XPE e1 e1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL1 pl1 PD e1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ gate on PD: the divider stops in power-down
XPL2 pl2 VSS pl1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL3 pl3 VSS pl2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL4 pl4 VSS pl3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL5 pl5 VSS pl4 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL6 pl6 VSS pl5 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL7 pl7 VSS pl6 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL8 pl8 VSS pl7 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL9 pl9 VSS pl8 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL10 pl10 VSS pl9 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL11 pl11 VSS pl10 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL12 pl12 VSS pl11 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL13 pl13 VSS pl12 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL14 pl14 VSS pl13 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL15 pl15 VSS pl14 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL16 e VSS pl15 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNE e e VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPEC f e1 pec VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u        $ eight times the divider
XPES pec PD VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ power-down: the short copy leaked 3 nA into F at ff and 70 C
XFT f tn VSS VSS sg13_lv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ half the trickle, holds F low below threshold
XFD f PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u         $ power-down: F fails, which blocks both kicks
XFP fb f vdds VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XFN fb f VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* HEADROOM CONDITION
* A PMOS from VDD with its gate at V_B outpulls half the trickle once VDD
* clears V_B by a PMOS threshold, the headroom of refloop's V_B branch. It
* tracks the loops' floor over the corners: about 0.85 V at typ, 1.00 V at
* slow and 0.69 V at fast (scratch DC sweeps with V_B held at the running
* value). With a dead loop V_B is near 0 and H reads as met, so READY also
* needs both running loops. At 0.5u/10u the gate leaked up to 350 pA into
* V_B at fast, growing with VDD, and refloop's loop gain turned that into
* 9%/V of line error.
XHV h VB VDD VDD sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ small gate: its tunnelling current loads V_B
XHT h tn hs VSS sg13_lv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ half the trickle
XHS hs PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u           $ power-down: H stays met, and this long copy leaked 3 nA
XHP hb h vdds VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XHN hb h VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* KICK SUPPLY CONDITION
* The refloop kick also waits for G, which trips where refloop can hold. The
* kick pulls VBP down, so the sense reads it as a running loop at once. Fired
* on F alone at slow (0.72 to 0.86 V on the 1 ms ramp), it was released, the
* loop decayed and was kicked again up to six times, and 2 of 30 slow samples
* stalled the solver. G reads a replica of refloop's cascode bias branch, a
* long PMOS diode over ten units at V_B, against a small trickle copy. It trips
* at 0.94 V at slow, 0.44 V at typ, 0.28 V at ff and 70 C, 0.66 V at ss and
* 70 C and 0.24 V at ff and 0 C (DC sweeps of this block alone).
XGP1 gp1 g VDD VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ four in series, a few nA at the trip
XGP2 gp2 g gp1 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP3 gp3 g gp2 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGP4 g g gp3 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR1 g g gr1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ ten units at V_B, as in refloop's cascode bias
XGR2 gr1 g gr2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR3 gr2 g gr3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR4 gr3 g gr4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR5 gr4 g gr5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR6 gr5 g gr6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR7 gr6 g gr7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR8 gr7 g gr8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR9 gr8 g gr9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGR10 gr9 g gs VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGS gs PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u           $ opens in power-down
XGM1 gm1 g VDD VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ copy of the diode, one to one
XGM2 gm2 g gm1 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGM3 gm3 g gm2 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGM4 gc g gm3 VDD sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGT gc tn VSS VSS sg13_lv_nmos w=1u l=200u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ one device; ten 1u/20u in series tripped at 0.65 V at slow
XGD gc PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ G stopped: it reads as failed at once, since a slow fall drew crowbar current
XGIP gb gc vdds VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XGIN gb gc VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* ALL CONDITIONS = NOR(SRB, KI, FB, HB)
XRP1 o1 srb vdds VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP2 o2 ki o1 VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP3 o3 fb o2 VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP4 all hb o3 VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN1 all srb VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN2 all ki VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN3 all fb VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN4 all hb VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* READY DELAY
* READY follows only after every condition has held for 30 to 40 us. The
* first window opens as early as 0.4T after READY, and at ff and 70 C isrc
* comes within 0.2% of its settled current only about 38 us after the ramp
* ends. A trickle copy set a timer of 11 us there and 28 us at slow, so the
* timer now runs on a copy of refloop's bias diode, ten units at V_B, which
* carries 20 to 27 nA over the corners and nothing until refloop runs. A copy
* of one isrc unit through an NMOS mirror read 1.4 to 2.6 times its current
* and spread READY over 39 to 80 us in the slow samples. On a 10 us ramp at ff
* and 70 C every condition read as met from 0.54 V on, so the timer must not
* run on the conditions alone. The timer node starts at VDD through its
* capacitor and is held there while any condition fails.
XTR tm all vdds VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ resets the timer at once
XTS tm all ts VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTT1 ts VB tt1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ ten units at V_B, as refloop's bias diode: 20 to 27 nA
XTT2 tt1 VB tt2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTT3 tt2 VB tt3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTT4 tt3 VB tt4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTT5 tt4 VB tt5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTT6 tt5 VB tt6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTT7 tt6 VB tt7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTT8 tt7 VB tt8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTT9 tt8 VB tt9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTT10 tt9 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCT VDD tm cap_cmim w=30.4u l=30.4u                                                      $ 1.4 pF, 26 us to mid-rail at fast
XOP READY tm vdds VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRPD READY PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ READY low in power-down
XON READY tm VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ small gate: 0.5u/0.5u tunnelled 1.7 nA off tm at fast

* POWER-ON LATCH
* PORN is set by the first READY and cleared only when the supply collapses.
* The MIMs hold PORN at VSS and its complement at VDD while the supply
* ramps, and the latch is skewed the same way, so that it powers up low on a
* slow ramp as well, where the capacitors carry less than the leakage.
XLP1 PORN pornb VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ weak pull-up
XLN1 PORN pornb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u    $ strong, wins while PORN is low
XLP2 pornb PORN VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ holds the complement high
XLN2 pornb PORN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ short: stays off while PORN holds a residue
XLS pornb READY VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ set, several times XLP2; short, so a READY pulse at low supply cannot set it
XLC1 PORN VSS cap_cmim w=8u l=8u                                                             $ 97 fF
XLC2 VDD pornb cap_cmim w=8u l=8u                                                             $ complement rides up with VDD
* WIRE LOAD ESTIMATE
CWREADY READY VSS 5f
CWPORN PORN VSS 5f
.ends
