* Dual error amplifier of the capacitance multiplier on quasi-floating gates

.subckt cmult_erramp VDD VSS SNA SNB SOA SOB ERRA ERRB VK VPR PRB WAKE VBP ENB


* side A inputs: plus from SNA over VK, minus from SOA over ERRA
xccpa SNA pa cap_cmim w=81.6u l=81.6u  $ 10 pF, twice the pseudo-resistor conductance for the same corner
xccma SOA ma cap_cmim w=81.6u l=81.6u
xmrpa0 VK VPR rpa_1 VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ pseudo-resistor, 20 replica units long, about 60 Gohm
xmrpa1 rpa_1 VPR rpa_2 VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrpa2 rpa_2 VPR rpa_3 VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrpa3 rpa_3 VPR rpa_4 VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrpa4 rpa_4 VPR pa VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrma0 ERRA vprma rma_1 ERRA sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrma1 rma_1 vprma rma_2 ERRA sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrma2 rma_2 vprma rma_3 ERRA sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrma3 rma_3 vprma rma_4 ERRA sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrma4 rma_4 vprma ma ERRA sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmspa pa WAKE VK VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ preset, matched pair on one edge, long for a low off conductance
xmsma ma WAKE ERRA VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate line of the minus pseudo-resistor, the same replica as VPR but on ERRA
* Its conductance then follows ERRA and not VK, so an offset of ERRA does not change the minus
* input's leakage shift, which would add to the offset.
xmqra0 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 16 pseudo-resistor units as a diode, half the VPR replica
xmqra1 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra2 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra3 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra4 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra5 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra6 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra7 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra8 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra9 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra10 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra11 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra12 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra13 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra14 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqra15 vprma vprma ERRA ERRA sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqsa0 vprma PRB qsa_1 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ one chain of the VPR bias
xmqsa1 qsa_1 PRB qsa_2 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqsa2 qsa_2 PRB qsa_3 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqsa3 qsa_3 PRB VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side A first stage
xmta0 ta VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two VBP units, 50 nA tail, sets the slew with the Miller capacitor
xmta1 ta VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmipa o1a pa ta ta sg13_lv_pmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 0.5 um2 keeps the gate leakage small, low W/L keeps gm at twice the current
xmima dna ma ta ta sg13_lv_pmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlna dna dna VSS VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 16 um2, the mirror's mismatch was most of the offset
xmlpa o1a dna VSS VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* side A second stage
xmsa ERRA o1a VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the mirror at twice the current
xmla0 ERRA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two VBP units, 50 nA pull-up
xmla1 ERRA VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcma ERRA o1a cap_cmim w=28u l=28u  $ Miller, 1.2 pF, sets the error loop below the follower loop
xmo1offa o1a ENB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ park
xmerroffa ERRA ENB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side B inputs: plus from SNB over VK, minus from SOB over ERRB
xccpb SNB pb cap_cmim w=81.6u l=81.6u  $ 10 pF, twice the pseudo-resistor conductance for the same corner
xccmb SOB mb cap_cmim w=81.6u l=81.6u
xmrpb0 VK VPR rpb_1 VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ pseudo-resistor, 20 replica units long, about 60 Gohm
xmrpb1 rpb_1 VPR rpb_2 VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrpb2 rpb_2 VPR rpb_3 VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrpb3 rpb_3 VPR rpb_4 VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrpb4 rpb_4 VPR pb VK sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrmb0 ERRB vprmb rmb_1 ERRB sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrmb1 rmb_1 vprmb rmb_2 ERRB sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrmb2 rmb_2 vprmb rmb_3 ERRB sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrmb3 rmb_3 vprmb rmb_4 ERRB sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrmb4 rmb_4 vprmb mb ERRB sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmspb pb WAKE VK VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ preset, matched pair on one edge, long for a low off conductance
xmsmb mb WAKE ERRB VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate line of the minus pseudo-resistor, the same replica as VPR but on ERRB
* Its conductance then follows ERRB and not VK, so an offset of ERRB does not change the minus
* input's leakage shift, which would add to the offset.
xmqrb0 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 16 pseudo-resistor units as a diode, half the VPR replica
xmqrb1 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb2 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb3 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb4 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb5 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb6 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb7 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb8 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb9 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb10 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb11 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb12 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb13 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb14 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqrb15 vprmb vprmb ERRB ERRB sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqsb0 vprmb PRB qsb_1 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ one chain of the VPR bias
xmqsb1 qsb_1 PRB qsb_2 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqsb2 qsb_2 PRB qsb_3 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmqsb3 qsb_3 PRB VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side B first stage
xmtb0 tb VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two VBP units, 50 nA tail, sets the slew with the Miller capacitor
xmtb1 tb VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmipb o1b pb tb tb sg13_lv_pmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 0.5 um2 keeps the gate leakage small, low W/L keeps gm at twice the current
xmimb dnb mb tb tb sg13_lv_pmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlnb dnb dnb VSS VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 16 um2, the mirror's mismatch was most of the offset
xmlpb o1b dnb VSS VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* side B second stage
xmsb ERRB o1b VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the mirror at twice the current
xmlb0 ERRB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two VBP units, 50 nA pull-up
xmlb1 ERRB VBP VDD VDD sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmb ERRB o1b cap_cmim w=28u l=28u  $ Miller, 1.2 pF, sets the error loop below the follower loop
xmo1offb o1b ENB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ park
xmerroffb ERRB ENB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends cmult_erramp
