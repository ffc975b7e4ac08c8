* Drawn core of the capacitance multiplier: Cb, followers, shunt devices, samplers

.subckt cmult_core VDD VSS OUTP OUTN XA XB CAA CAB VG1A VG1B DAA DAB SNA SNB SC SOA SOB
+ VTR VCN VCP VBN

* base capacitor, 2 pF
xcb XA XB cap_cmim w=36.5u l=36.5u

* side A feed cascode; its units are in cmult_feed
xmfca XA VCP CAA VDD sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  $ wide, small VSG leaves headroom over the follower

* follower, well on its own source
xm2a DAA OUTP XA XA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 150 nA, gm2 puts the XA pole near 1 Mrad/s

* shunt device, cascoded for PLR, and its input sampler
xm1ca XA VCN m1a VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1a0 m1a VG1A m1a_1 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ high density keeps the gate low under the common-gate stack
xm1a1 m1a_1 VG1A SNA VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsna0 SNA VTR sna_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 15 triode units in series to the shared leg, about 6.5 Mohm
xmsna1 sna_1 VTR sna_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna2 sna_2 VTR sna_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna3 sna_3 VTR sna_4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna4 sna_4 VTR sna_5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna5 sna_5 VTR sna_6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna6 sna_6 VTR sna_7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna7 sna_7 VTR sna_8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna8 sna_8 VTR sna_9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna9 sna_9 VTR sna_10 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna10 sna_10 VTR sna_11 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna11 sna_11 VTR sna_12 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna12 sna_12 VTR sna_13 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna13 sna_13 VTR sna_14 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsna14 sna_14 VTR SC VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* common-gate device; its sinks are in cmult_feed
xm3a m3a VSS DAA DAA sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ gate on VSS, two in one well put DAA about 0.25 V over VG1A
xm3ab m3ab VSS m3a DAA sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm3ac VG1A VSS m3ab m3ab sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascode, high density, keeps VG1A a high-impedance node

* load of DAA: a diode of three units and a cross-coupled unit on one tail
xmda0 DAA DAA s4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sets the resistance at DAA
xmda1 DAA DAA s4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmda2 DAA DAA s4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4a DAA DAB s4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gm4 a third of the diode's, a third of the way to the latch point

* side B feed cascode; its units are in cmult_feed
xmfcb XB VCP CAB VDD sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u  $ wide, small VSG leaves headroom over the follower

* follower, well on its own source
xm2b DAB OUTN XB XB sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 150 nA, gm2 puts the XA pole near 1 Mrad/s

* shunt device, cascoded for PLR, and its input sampler
xm1cb XB VCN m1b VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1b0 m1b VG1B m1b_1 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ high density keeps the gate low under the common-gate stack
xm1b1 m1b_1 VG1B SNB VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsnb0 SNB VTR snb_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 15 triode units in series to the shared leg, about 6.5 Mohm
xmsnb1 snb_1 VTR snb_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb2 snb_2 VTR snb_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb3 snb_3 VTR snb_4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb4 snb_4 VTR snb_5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb5 snb_5 VTR snb_6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb6 snb_6 VTR snb_7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb7 snb_7 VTR snb_8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb8 snb_8 VTR snb_9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb9 snb_9 VTR snb_10 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb10 snb_10 VTR snb_11 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb11 snb_11 VTR snb_12 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb12 snb_12 VTR snb_13 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb13 snb_13 VTR snb_14 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsnb14 snb_14 VTR SC VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* common-gate device; its sinks are in cmult_feed
xm3b m3b VSS DAB DAB sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ gate on VSS, two in one well put DAB about 0.25 V over VG1B
xm3bb m3bb VSS m3b DAB sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm3bc VG1B VSS m3bb m3bb sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascode, high density, keeps VG1B a high-impedance node

* load of DAB: a diode of three units and a cross-coupled unit on one tail
xmdb0 DAB DAB s4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ sets the resistance at DAB
xmdb1 DAB DAB s4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdb2 DAB DAB s4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4b DAB DAA s4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gm4 a third of the diode's, a third of the way to the latch point
xm4t s4 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ VBN unit, 30 nA tail of both loads

* shared leg of the input samplers, carries both M1 currents and no differential signal
xmsc0 SC VTR sc_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ input sampler unit
xmsc1 sc_1 VTR sc_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsc2 sc_2 VTR sc_3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsc3 sc_3 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output sampler A, 9 segments of 3 units, 45 times the input sampler's conductance
xmsoa0_0 SOA VTR soa0_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ one segment adds 8 to K
xmsoa0_1 soa0_1 VTR soa0_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa0_2 soa0_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa1_0 SOA VTR soa1_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa1_1 soa1_1 VTR soa1_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa1_2 soa1_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa2_0 SOA VTR soa2_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa2_1 soa2_1 VTR soa2_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa2_2 soa2_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa3_0 SOA VTR soa3_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa3_1 soa3_1 VTR soa3_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa3_2 soa3_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa4_0 SOA VTR soa4_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa4_1 soa4_1 VTR soa4_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa4_2 soa4_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa5_0 SOA VTR soa5_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa5_1 soa5_1 VTR soa5_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa5_2 soa5_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa6_0 SOA VTR soa6_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa6_1 soa6_1 VTR soa6_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa6_2 soa6_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa7_0 SOA VTR soa7_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa7_1 soa7_1 VTR soa7_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa7_2 soa7_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa8_0 SOA VTR soa8_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa8_1 soa8_1 VTR soa8_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsoa8_2 soa8_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output sampler B, 9 segments of 3 units, 45 times the input sampler's conductance
xmsob0_0 SOB VTR sob0_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ one segment adds 8 to K
xmsob0_1 sob0_1 VTR sob0_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob0_2 sob0_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob1_0 SOB VTR sob1_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob1_1 sob1_1 VTR sob1_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob1_2 sob1_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob2_0 SOB VTR sob2_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob2_1 sob2_1 VTR sob2_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob2_2 sob2_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob3_0 SOB VTR sob3_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob3_1 sob3_1 VTR sob3_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob3_2 sob3_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob4_0 SOB VTR sob4_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob4_1 sob4_1 VTR sob4_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob4_2 sob4_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob5_0 SOB VTR sob5_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob5_1 sob5_1 VTR sob5_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob5_2 sob5_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob6_0 SOB VTR sob6_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob6_1 sob6_1 VTR sob6_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob6_2 sob6_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob7_0 SOB VTR sob7_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob7_1 sob7_1 VTR sob7_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob7_2 sob7_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob8_0 SOB VTR sob8_1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob8_1 sob8_1 VTR sob8_2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsob8_2 sob8_2 VTR VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends cmult_core
