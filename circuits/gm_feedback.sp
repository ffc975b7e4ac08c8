* gm_feedback: Gm2, the input stage at 1/5 current and 5x degeneration

.subckt gm_feedback VDD VSS OUTP OUTN VCMC TM LVLA VBP VBN

* side A tail
XTAILA1_1 TA1_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 5 in series is 1/5 of the input stage's unit
XTAILA1_2 TA1_2 VBP TA1_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA1_3 TA1_3 VBP TA1_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA1_4 TA1_4 VBP TA1_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA1_5 SA VBP TA1_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA2_1 TA2_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA2_2 TA2_2 VBP TA2_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA2_3 TA2_3 VBP TA2_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA2_4 TA2_4 VBP TA2_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA2_5 SA VBP TA2_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA3_1 TA3_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA3_2 TA3_2 VBP TA3_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA3_3 TA3_3 VBP TA3_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA3_4 TA3_4 VBP TA3_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA3_5 SA VBP TA3_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA4_1 TA4_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA4_2 TA4_2 VBP TA4_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA4_3 TA4_3 VBP TA4_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA4_4 TA4_4 VBP TA4_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA4_5 SA VBP TA4_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA5_1 TA5_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA5_2 TA5_2 VBP TA5_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA5_3 TA5_3 VBP TA5_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA5_4 TA5_4 VBP TA5_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA5_5 SA VBP TA5_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA6_1 TA6_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA6_2 TA6_2 VBP TA6_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA6_3 TA6_3 VBP TA6_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA6_4 TA6_4 VBP TA6_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA6_5 SA VBP TA6_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side A pair
XPAIRA1 FA OUTP SA SA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 30 nA a unit, same density in both transconductors, well at source

* side A fold
* The fold carries 45 nA, so the output keeps its range with an offset of the node on top of
* full scale. With 20 nA the fold cut off near 150 mV and the filter snapped to 440 mV.
* The fold node sits near 0.1 V at ff and 70 C, where the sinks are in weak
* saturation, so a booster per side holds the cascode's input impedance low.
XSINKA1_1 FA VBN KA1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for output resistance, six stacks for the tail and a 45 nA fold
XSINKA1_2 KA1 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA2_1 FA VBN KA2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA2_2 KA2 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA3_1 FA VBN KA3 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA3_2 KA3 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA4_1 FA VBN KA4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA4_2 KA4 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA5_1 FA VBN KA5 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA5_2 KA5 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA6_1 FA VBN KA6 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA6_2 KA6 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCASNA1 DA GA FA VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit
XBOOSTA1 GA FA HA VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series set the fold node
XBOOSTA2 HA FA VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBLOADA1 BA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for 12.5 nA
XBLOADA2 GA VBP BA VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADA1 LA VCMC LMA VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series on VCMC, the common-mode loop's hold on this side (13.9 nA at tt)
XLOADA2 LMA VCMC VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADA3 LA VBP LNA VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series on VBP, a fixed 12.7 nA at tt, so VCMC drives one stack a side: a second one there adds a fifth to the common-mode loop gain and costs 6 deg of margin
XLOADA4 LNA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCASPA1 DA VPC LA LA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, raises the output resistance

* side B tail
XTAILB1_1 TB1_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 5 in series is 1/5 of the input stage's unit
XTAILB1_2 TB1_2 VBP TB1_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB1_3 TB1_3 VBP TB1_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB1_4 TB1_4 VBP TB1_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB1_5 SB VBP TB1_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB2_1 TB2_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB2_2 TB2_2 VBP TB2_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB2_3 TB2_3 VBP TB2_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB2_4 TB2_4 VBP TB2_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB2_5 SB VBP TB2_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB3_1 TB3_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB3_2 TB3_2 VBP TB3_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB3_3 TB3_3 VBP TB3_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB3_4 TB3_4 VBP TB3_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB3_5 SB VBP TB3_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB4_1 TB4_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB4_2 TB4_2 VBP TB4_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB4_3 TB4_3 VBP TB4_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB4_4 TB4_4 VBP TB4_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB4_5 SB VBP TB4_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB5_1 TB5_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB5_2 TB5_2 VBP TB5_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB5_3 TB5_3 VBP TB5_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB5_4 TB5_4 VBP TB5_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB5_5 SB VBP TB5_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB6_1 TB6_1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB6_2 TB6_2 VBP TB6_1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB6_3 TB6_3 VBP TB6_2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB6_4 TB6_4 VBP TB6_3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB6_5 SB VBP TB6_4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side B pair
XPAIRB1 FB OUTN SB SB sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 30 nA a unit, same density in both transconductors, well at source

* side B fold
XSINKB1_1 FB VBN KB1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for output resistance, six stacks for the tail and a 45 nA fold
XSINKB1_2 KB1 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB2_1 FB VBN KB2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB2_2 KB2 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB3_1 FB VBN KB3 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB3_2 KB3 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB4_1 FB VBN KB4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB4_2 KB4 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB5_1 FB VBN KB5 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB5_2 KB5 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB6_1 FB VBN KB6 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB6_2 KB6 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCASNB1 DB GB FB VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit
XBOOSTB1 GB FB HB VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series set the fold node
XBOOSTB2 HB FB VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBLOADB1 BB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for 12.5 nA
XBLOADB2 GB VBP BB VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADB1 LB VCMC LMB VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series on VCMC, the common-mode loop's hold on this side (13.9 nA at tt)
XLOADB2 LMB VCMC VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADB3 LB VBP LNB VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series on VBP, a fixed 12.7 nA at tt, so VCMC drives one stack a side: a second one there adds a fifth to the common-mode loop gain and costs 6 deg of margin
XLOADB4 LNB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCASPB1 DB VPC LB LB sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, raises the output resistance

* degeneration, matched segments
XRDEG1 SA R1 VSS rhigh w=1u l=180u b=0  ; unit segment, the same in both transconductors
XRDEG2 R1 R2 VSS rhigh w=1u l=180u b=0
XRDEG3 R2 R3 VSS rhigh w=1u l=180u b=0
XRDEG4 R3 R4 VSS rhigh w=1u l=180u b=0
XRDEG5 R4 R5 VSS rhigh w=1u l=180u b=0
XRDEG6 R5 R6 VSS rhigh w=1u l=180u b=0
XRDEG7 R6 R7 VSS rhigh w=1u l=180u b=0
XRDEG8 R7 R8 VSS rhigh w=1u l=180u b=0
XRDEG9 R8 R9 VSS rhigh w=1u l=180u b=0
XRDEG10 R9 R10 VSS rhigh w=1u l=180u b=0
XRDEG11 R10 R11 VSS rhigh w=1u l=180u b=0
XRDEG12 R11 R12 VSS rhigh w=1u l=180u b=0
XRDEG13 R12 R13 VSS rhigh w=1u l=180u b=0
XRDEG14 R13 R14 VSS rhigh w=1u l=180u b=0
XRDEG15 R14 R15 VSS rhigh w=1u l=180u b=0
XRDEG16 R15 R16 VSS rhigh w=1u l=180u b=0
XRDEG17 R16 R17 VSS rhigh w=1u l=180u b=0
XRDEG18 R17 R18 VSS rhigh w=1u l=180u b=0
XRDEG19 R18 R19 VSS rhigh w=1u l=180u b=0
XRDEG20 R19 SB VSS rhigh w=1u l=180u b=0

* load cascode gate
XPCS1 VPCT VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for 12.5 nA
XPCS2 VPC VBN VPCT VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit
XPCD2 VPC VPC VPCX VPCX sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit diode, as the cascodes
XPCD1 VPCX VPCX VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit diode, sets the load VSD

* T-switches, open in test mode
XTMBP TMB TM VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; long, limits off-state leakage
XTMBN TMB TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum
XSERA1 DA TMB MA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum, carries under 100 nA
XSERA2 MA TMB OUTP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum
XSHUNTA MA TM LVLA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum
XSERB1 DB TMB MB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum, carries under 100 nA
XSERB2 MB TMB OUTN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum
XSHUNTB MB TM LVLA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum

.ends gm_feedback
