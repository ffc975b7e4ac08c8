* gm_input: Gm1, degenerated PMOS pair folded into OUTP/OUTN

.subckt gm_input VDD VSS INP INN OUTP OUTN VCMC TM LVLA VBP VBN

* side A tail
XTAILA1 SA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 6 x 25 nA
XTAILA2 SA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA3 SA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA4 SA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA5 SA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILA6 SA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side A pair
XPAIRA1 FA INP SA SA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 30 nA a unit, same density in both transconductors, well at source
XPAIRA2 FA INP SA SA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAIRA3 FA INP SA SA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAIRA4 FA INP SA SA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAIRA5 FA INP SA SA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side A fold
* The fold node sits near 0.1 V at ff and 70 C, where the sinks are in weak
* saturation, so a booster per side holds the cascode's input impedance low.
XSINKA1_1 FA VBN KA1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for output resistance, tail plus 50 nA fold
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
XSINKA7_1 FA VBN KA7 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA7_2 KA7 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA8_1 FA VBN KA8 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA8_2 KA8 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA9_1 FA VBN KA9 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA9_2 KA9 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA10_1 FA VBN KA10 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA10_2 KA10 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA11_1 FA VBN KA11 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA11_2 KA11 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA12_1 FA VBN KA12 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA12_2 KA12 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA13_1 FA VBN KA13 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA13_2 KA13 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA14_1 FA VBN KA14 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA14_2 KA14 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA15_1 FA VBN KA15 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA15_2 KA15 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA16_1 FA VBN KA16 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKA16_2 KA16 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCASNA1 DA GA FA VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit
XCASNA2 DA GA FA VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBOOSTA1 GA FA HA VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series set the fold node
XBOOSTA2 HA FA VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBLOADA1 BA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for 12.5 nA
XBLOADA2 GA VBP BA VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADA1 LA VCMC VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, mirrors the CMFB output diode
XCASPA1 DA VPC LA LA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, raises the output resistance
XLOADA2 LA VCMC VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCASPA2 DA VPC LA LA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side B tail
XTAILB1 SB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 6 x 25 nA
XTAILB2 SB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB3 SB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB4 SB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB5 SB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTAILB6 SB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side B pair
XPAIRB1 FB INN SB SB sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 30 nA a unit, same density in both transconductors, well at source
XPAIRB2 FB INN SB SB sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAIRB3 FB INN SB SB sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAIRB4 FB INN SB SB sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAIRB5 FB INN SB SB sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side B fold
XSINKB1_1 FB VBN KB1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for output resistance, tail plus 50 nA fold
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
XSINKB7_1 FB VBN KB7 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB7_2 KB7 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB8_1 FB VBN KB8 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB8_2 KB8 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB9_1 FB VBN KB9 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB9_2 KB9 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB10_1 FB VBN KB10 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB10_2 KB10 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB11_1 FB VBN KB11 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB11_2 KB11 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB12_1 FB VBN KB12 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB12_2 KB12 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB13_1 FB VBN KB13 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB13_2 KB13 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB14_1 FB VBN KB14 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB14_2 KB14 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB15_1 FB VBN KB15 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB15_2 KB15 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB16_1 FB VBN KB16 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINKB16_2 KB16 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCASNB1 DB GB FB VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit
XCASNB2 DB GB FB VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBOOSTB1 GB FB HB VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series set the fold node
XBOOSTB2 HB FB VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBLOADB1 BB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for 12.5 nA
XBLOADB2 GB VBP BB VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLOADB1 LB VCMC VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, mirrors the CMFB output diode
XCASPB1 DB VPC LB LB sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, raises the output resistance
XLOADB2 LB VCMC VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCASPB2 DB VPC LB LB sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* degeneration, matched segments
XRDEG1 SA R1 VSS rhigh w=1u l=180u b=0  ; unit segment, the same in both transconductors
XRDEG2 R1 R2 VSS rhigh w=1u l=180u b=0
XRDEG3 R2 R3 VSS rhigh w=1u l=180u b=0
XRDEG4 R3 SB VSS rhigh w=1u l=180u b=0

* load cascode gate
XPCS1 VPCT VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit, 2 in series for 12.5 nA
XPCS2 VPC VBN VPCT VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit
XPCD2 VPC VPC VPCX VPCX sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit diode, as the cascodes
XPCD1 VPCX VPCX VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; unit diode, sets the load VSD

* T-switches, open in test mode
XTMBP TMB TM VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; long, limits off-state leakage
XTMBN TMB TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum
XSERA1 DA TMB MA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum, carries under 100 nA
XSERA2 MA TMB OUTN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum
XSHUNTA MA TM LVLA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum
XSERB1 DB TMB MB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum, carries under 100 nA
XSERB2 MB TMB OUTP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum
XSHUNTB MB TM LVLA VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum

.ends gm_input
