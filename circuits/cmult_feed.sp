* Follower feeds and sinks of the capacitance multiplier: the VBP, VBN and VFN unit stacks

.subckt cmult_feed VDD VSS CAA CAB DAA DAB VG1A VG1B VBP VBN VFN

* side A feed, 12 stacks of two VBP units under the cascode in cmult_core
* Stacks and not single units, so the feed's mismatch against the sinks stays well below the M1 idle.
xmfa0t fa0 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 12.5 nA a stack
xmfa0b CAA VBP fa0 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa1t fa1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa1b CAA VBP fa1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa2t fa2 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa2b CAA VBP fa2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa3t fa3 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa3b CAA VBP fa3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa4t fa4 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa4b CAA VBP fa4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa5t fa5 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa5b CAA VBP fa5 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa6t fa6 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa6b CAA VBP fa6 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa7t fa7 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa7b CAA VBP fa7 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa8t fa8 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa8b CAA VBP fa8 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa9t fa9 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa9b CAA VBP fa9 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa10t fa10 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa10b CAA VBP fa10 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa11t fa11 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfa11b CAA VBP fa11 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sinks of the common-gate device, the DAA sinks and the M1 idle trim
xmga0 VG1A VBN ga_1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ three VBN units in series, about 10 nA, the M3 current
xmga1 ga_1 VBN ga_2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmga2 ga_2 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa0t DAA VBN da0 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 7 stacks of two VBN units, about 15 nA a stack
xmsa0b da0 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa1t DAA VBN da1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa1b da1 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa2t DAA VBN da2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa2b da2 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa3t DAA VBN da3 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa3b da3 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa4t DAA VBN da4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa4b da4 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa5t DAA VBN da5 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa5b da5 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa6t DAA VBN da6 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa6b da6 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmta0 DAA VFN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ trim of the M1 idle from the idle loop, 3 units as its mirror
xmta1 DAA VFN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmta2 DAA VFN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* side B feed, 12 stacks of two VBP units under the cascode in cmult_core
* Stacks and not single units, so the feed's mismatch against the sinks stays well below the M1 idle.
xmfb0t fb0 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 12.5 nA a stack
xmfb0b CAB VBP fb0 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb1t fb1 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb1b CAB VBP fb1 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb2t fb2 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb2b CAB VBP fb2 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb3t fb3 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb3b CAB VBP fb3 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb4t fb4 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb4b CAB VBP fb4 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb5t fb5 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb5b CAB VBP fb5 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb6t fb6 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb6b CAB VBP fb6 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb7t fb7 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb7b CAB VBP fb7 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb8t fb8 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb8b CAB VBP fb8 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb9t fb9 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb9b CAB VBP fb9 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb10t fb10 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb10b CAB VBP fb10 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb11t fb11 VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfb11b CAB VBP fb11 VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sinks of the common-gate device, the DAB sinks and the M1 idle trim
xmgb0 VG1B VBN gb_1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ three VBN units in series, about 10 nA, the M3 current
xmgb1 gb_1 VBN gb_2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgb2 gb_2 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb0t DAB VBN db0 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 7 stacks of two VBN units, about 15 nA a stack
xmsb0b db0 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb1t DAB VBN db1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb1b db1 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb2t DAB VBN db2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb2b db2 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb3t DAB VBN db3 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb3b db3 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb4t DAB VBN db4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb4b db4 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb5t DAB VBN db5 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb5b db5 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb6t DAB VBN db6 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsb6b db6 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtb0 DAB VFN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ trim of the M1 idle from the idle loop, 3 units as its mirror
xmtb1 DAB VFN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtb2 DAB VFN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends cmult_feed
