* comparator: clocked StrongARM with SR latch, OUTP against LVLA or LVLB

.subckt comparator VDD VSS CLK CMPEN OUTP LVLA LVLB LVLSEL RSTN CMP

* level select
XSELP SELB LVLSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, drives two TG gates
XSELN SELB LVLSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XMUXAN LVLA SELB REF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; a few kohm at 0.4 V is plenty
XMUXAP LVLA LVLSEL REF VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; helps NMOS at low supply
XMUXBN LVLB LVLSEL REF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as LVLA side
XMUXBP LVLB SELB REF VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as LVLA side
XREFC REF VSS cap_cmim w=26u l=26u  ; 1 pF, matches the kickback on the multiplied node

* StrongARM, evaluates while CLK and CMPEN are high
* CMPEN switches a device between the input pair and the tail instead of gating CLK. A gated clock
* changed the edges at the tail and precharge devices, and the decisions at LVLA then wandered
* over 0.7 mV at tt.
XTAIL MID CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; strong, decides within ns
XFOOT TAIL CMPEN MID VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as the tail, static while enabled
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

* low-threshold buffers between the StrongARM and the latch
* The latch hangs off OM and OP through these, so that their load does not depend on the stored
* state. Fed straight from OM and OP, the latch's input capacitance followed its state and gave
* 3 to 6 mV of hysteresis. The low threshold keeps both sides quiet while OM and OP fall together,
* so the latch never sees both inputs at once.
XBUFMP SM OM VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak, threshold near 0.35 V
XBUFMN SM OM VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; strong
XBUFPP SP OP VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; matches XBUFMP
XBUFPN SP OP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XBUFMN

* reset, active high for the NOR latch
XRSTP RST RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRSTN RST RSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum

* NOR latch, holds while SM and SP are both low
* A low RSTN drives RST high, which forces B low and A high, so CMP starts low. The third input
* of the A side is tied off to keep the two sides' loads equal.
XLA1P A1 SM VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; series stack
XLA2P A2 B A1 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; series stack
XLA3P A VSS A2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; always on, matches the reset input
XLA1N A SM VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XLA2N A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XLA3N A VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; always off, matches the reset input
XLB1P B1 SP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror of A side
XLB2P B2 A B1 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; mirror of A side
XLB3P B RST B2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset
XLB1N B SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; mirror of A side
XLB2N B A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; mirror of A side
XLB3N B RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; reset

* output buffer, equal load on both latch nodes
XOUTP CMP A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the logic input and wire
XOUTN CMP A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives the logic input and wire
XDUMP BD B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dummy load, balances the latch
XDUMN BD B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; dummy load

* wire load estimates
* About 20 um of Metal1 on each inner node. Without them a Newton iterate at a clock edge threw
* OM and OP to -3.5 and +4.1 V (ff_1v32_70c), because the kit's OSDI models have no voltage
* limiting, and the transient stopped.
cwom OM VSS 2f
cwop OP VSS 2f
cwxp XP VSS 2f
cwxr XR VSS 2f
cwtail TAIL VSS 2f
cwmid MID VSS 2f
cwsm SM VSS 2f
cwsp SP VSS 2f
cwa A VSS 2f
cwb B VSS 2f
cwa1 A1 VSS 2f
cwa2 A2 VSS 2f
cwb1 B1 VSS 2f
cwb2 B2 VSS 2f
cwrst RST VSS 2f
cwselb SELB VSS 2f
cwbd BD VSS 2f

.ends comparator
