* Adaptive bias and M1 idle loop of the capacitance multiplier

.subckt cmult_adapt VDD VSS VG1A VG1B SC CAA CAB VFN VTR VBP VBN ENI ENB

* The rectifier reads the M1 gates, VG1A - VG1B or about nUT*ln(I1A/I1B). On mismatch samples the
* M1 split at rest already moves that difference by up to 57 mV, so on one of the two test ramps the
* lift falls instead of rising (doc/design_notes/selftest-mismatch.md).

* level shifters on the shunt gates
xm14a fa VBP VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 10 nA
xm13a VSS VG1A fa fa sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ own well, so the shift is the same on both sides
xm14b fb VBP VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13b VSS VG1B fb fb sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rectifier: each gate against the other side's shifted gate, sum grows as cosh
xm16a vx VG1A fb fb sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ a fifth of the shifter, 2 nA at rest
xm16b vx VG1B fa fa sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xm17 vx vx VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18 pa18 vx VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18b pa ENB pa18 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ blocks M18 from the parked mirror in power-down

* the sum into both feeds, a quarter each
xm19_0 pa pa VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ diode of 4 units, 1 nA each at rest
xm19_1 pa pa VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm19_2 pa pa VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm19_3 pa pa VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm20a CAA pa VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ into the feed, below its cascode
xm20b CAB pa VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm21a scr pa VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ and twice into the idle loop's reference, so the loop accepts the lift
xm21b scr pa VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpaoff pa ENI VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ park

* reference of the idle loop, a copy of the shared leg at twice the M1 idle
* The two hanging chains copy the input samplers' gate leakage, which also flows in the shared leg.
xmrsa scr VBP VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 5 nA, the M1 idle
xmrsb scr VBP VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrc0 scr VTR src_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ shared leg copy
xmsrc1 src_1 VTR src_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrc2 src_2 VTR src_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrc3 src_3 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra0 sra_0 VTR sra_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ input sampler copy, top open
xmsra1 sra_1 VTR sra_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra2 sra_2 VTR sra_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra3 sra_3 VTR sra_4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra4 sra_4 VTR sra_5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra5 sra_5 VTR sra_6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra6 sra_6 VTR sra_7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra7 sra_7 VTR sra_8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra8 sra_8 VTR sra_9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra9 sra_9 VTR sra_10 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra10 sra_10 VTR sra_11 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra11 sra_11 VTR sra_12 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra12 sra_12 VTR sra_13 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra13 sra_13 VTR sra_14 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsra14 sra_14 VTR scr VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb0 srb_0 VTR srb_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb1 srb_1 VTR srb_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb2 srb_2 VTR srb_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb3 srb_3 VTR srb_4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb4 srb_4 VTR srb_5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb5 srb_5 VTR srb_6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb6 srb_6 VTR srb_7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb7 srb_7 VTR srb_8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb8 srb_8 VTR srb_9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb9 srb_9 VTR srb_10 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb10 srb_10 VTR srb_11 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb11 srb_11 VTR srb_12 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb12 srb_12 VTR srb_13 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb13 srb_13 VTR srb_14 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsrb14 srb_14 VTR scr VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* M1 idle loop: shared leg against its copy, into the sinks under the followers
xmct ct VBP VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 10 nA tail
xmcs ns SC ct ct sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ low density lifts the tail over VFN
xmcr VFN scr ct ct sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcl1 ns ns VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcl2 VFN ns VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcfn VFN VSS cap_cmim w=26u l=26u  $ 1 pF, dominant pole of the idle loop
xmfnoff VFN ENB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ park

.ends cmult_adapt
