* comparator: clocked StrongARM with SR latch, OUTP against LVLA or LVLB

.subckt comparator VDD VSS CLK OUTP LVLA LVLB LVLSEL RSTN CMP

* level select
XSELP SELB LVLSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, drives two TG gates
XSELN SELB LVLSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XMUXAN LVLA SELB REF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; a few kohm at 0.4 V is plenty
XMUXAP LVLA LVLSEL REF VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; helps NMOS at low supply
XMUXBN LVLB LVLSEL REF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as LVLA side
XMUXBP LVLB SELB REF VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as LVLA side
XREFC REF VSS cap_cmim w=26u l=26u  ; 1 pF, matches the kickback on the multiplied node

* StrongARM, evaluates while CLK is high
XTAIL TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; strong, decides within ns
XINP XP OUTP TAIL VSS sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small gate on the multiplied node, offset cancels
XINR XR REF TAIL VSS sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XINP
XLATN1 OM OP XP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regeneration
XLATN2 OP OM XR VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regeneration
XLATP1 OM OP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regeneration
XLATP2 OP OM VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regeneration
XRSTOM OM CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge, 250 ns available
XRSTOP OP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge
XRSTXP XP CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; precharge of inner node, no memory
XRSTXR XR CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; precharge of inner node

* NAND latch, holds while both sides are precharged high
* RSTN low forces QB high and so Q low (CMP low). Without it the latch powers up,
* and sits after an operating point, at its balance point with both CLK phases idle.
XSRP1 Q OM VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small load on OM
XSRP2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small
XSRN1 Q OM SRQ VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small
XSRN2 SRQ QB SRQ2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small
XSRN5 SRQ2 VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; always on, matches the reset device on QB
XSRP5 Q VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; always off, matches the reset pull-up on QB
XSRP3 QB OP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror of Q side
XSRP4 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror of Q side
XSRN3 QB OP SRQB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror of Q side
XSRN4 SRQB Q SRQB2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror of Q side
XSRN6 SRQB2 RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset, opens the pull-down of QB
XSRP6 QB RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; reset, minimum, its gate sits at VSS in power-down

* output buffer, equal load on both latch nodes
XOUTP CMP QB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the logic input and wire
XOUTN CMP QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives the logic input and wire
XDUMP QD Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dummy load, balances the latch
XDUMN QD Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; dummy load

.ends comparator
