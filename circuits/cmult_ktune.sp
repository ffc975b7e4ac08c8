* Gate lines of the capacitance multiplier: VK, VPR, VTR and the cascode lines

.subckt cmult_ktune VDD VSS VK VPR PRB VTR VCN VCP VBP VBN WAKE ENI ENB

* sampler gate line, three NMOS diodes
* The samplers' gate leakage grows about tenfold from 0.6 V to VDD, so the line sits
* a few Vt up rather than at VDD, and follows Vt across corners.
xmts VTR VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ VBP unit, 25 nA
xmtd1 VTR VTR vtr1 VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtd2 vtr1 vtr1 vtr2 VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtd3 vtr2 vtr2 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* start-up of the line during the preset
* The 25 nA charge the samplers' gates slowly, and while VTR is low every sampler is open, the
* M1 gates rail and the idle loop's reference node flies to VDD. The follower lifts VTR with the
* supply while WAKE is high. It stops short of the working level, so the coupling capacitors are
* preset at the working VTR and nothing steps when WAKE falls.
* WAKE is also high in power-down, so the follower's drain is opened with the rest of the block
xmtkon vtk0 ENB VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtkick1 vtk0 WAKE vtk1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ follower and two diodes, so it is off at the working VTR
xmtkick2 vtk1 vtk1 vtk2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtkick3 vtk2 vtk2 VTR VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtroff VTR ENB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ park

* VK, gate of a replica output branch at the idle
* Five units at 5 nA each over five sampler branches, so the replica's units carry
* what the 8 sink and 2 push-replica units carry over their 10 segments.
xmks VK VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ VBP unit, 25 nA
xmk0 VK VK sk VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ output device unit
xmk1 VK VK sk VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk2 VK VK sk VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk3 VK VK sk VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmk4 VK VK sk VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk0_0 sk VTR sk0_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ output sampler segment
xmsk0_1 sk0_1 VTR sk0_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk0_2 sk0_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk1_0 sk VTR sk1_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk1_1 sk1_1 VTR sk1_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk1_2 sk1_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk2_0 sk VTR sk2_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk2_1 sk2_1 VTR sk2_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk2_2 sk2_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk3_0 sk VTR sk3_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk3_1 sk3_1 VTR sk3_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk3_2 sk3_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk4_0 sk VTR sk4_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk4_1 sk4_1 VTR sk4_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsk4_2 sk4_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* cascode line of the shunt devices and the output devices
xmcs VCN VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ VBP unit, 25 nA
xmcn1 VCN VCN vcn1 VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ low density, two diodes leave M1 and M5 about 0.2 V
xmcn2 vcn1 vcn1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcnoff VCN ENB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ park

* cascode line of the follower feeds, one long VSG below VDD
xmcps vcps VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ VBN unit, 25 nA
xmcpb VCP ENB vcps VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ blocks the VBN unit from the parked line in power-down
xmcpd VCP VCP VDD VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ low density, leaves the feed about 0.2 V
xmcpoff VCP ENI VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ park

* pseudo-resistor gate line
* A bias of a few tens of pA through a replica of pseudo-resistor units sets VPR, so
* the pseudo-resistors' conductance follows the bias current and not the corner.
xmpb10 VDD VBP pb1_1 VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ four in series, about 0.25 nA
xmpb11 pb1_1 VBP pb1_2 VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb12 pb1_2 VBP pb1_3 VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb13 pb1_3 VBP PRB VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb2 PRB PRB VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ high density diode
xmpb30 VPR PRB pb3_1 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ two chains of four in series, a few pA each
xmpb31 pb3_1 PRB pb3_2 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb32 pb3_2 PRB pb3_3 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb33 pb3_3 PRB VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb40 VPR PRB pb4_1 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb41 pb4_1 PRB pb4_2 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb42 pb4_2 PRB pb4_3 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpb43 pb4_3 PRB VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr0 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ pseudo-resistor unit as a diode, 32 share the bias
xmpr1 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr2 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr3 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr4 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr5 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr6 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr7 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr8 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr9 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr10 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr11 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr12 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr13 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr14 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr15 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr16 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr17 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr18 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr19 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr20 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr21 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr22 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr23 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr24 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr25 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr26 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr27 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr28 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr29 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr30 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr31 VPR VPR VK VK sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpboff PRB ENB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ park

.ends cmult_ktune
