* Class-AB output stage of the capacitance multiplier

.subckt cmult_output VDD VSS OUTP OUTN ERRA ERRB SOA SOB VCN WAKE ENI ENB

* side A: sink from OUTN, push into OUTP
xm5a0 c5a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 8 units of the VK replica's unit, 40 nA idle
xm5a1 c5a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5a2 c5a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5a3 c5a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5a4 c5a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5a5 c5a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5a6 c5a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5a7 c5a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm6a OUTN VCN c5a VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascode for PLR
xm7a0 c7a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ a quarter of the sink on the same source, so the sampler sees both
xm7a1 c7a ERRA SOA VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7ca p7a VCN c7a VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascode, same drain level as the sink
xm7ba p8a ENB p7a VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ blocks the replica from the parked mirror in power-down
xm8a p8a p8a VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror input
xm9a0 OUTP p8a VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 4 units, push equals the sink
xm9a1 OUTP p8a VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9a2 OUTP p8a VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9a3 OUTP p8a VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmparka p8a ENI VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ parks the push mirror

* side B: sink from OUTP, push into OUTN
xm5b0 c5b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 8 units of the VK replica's unit, 40 nA idle
xm5b1 c5b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5b2 c5b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5b3 c5b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5b4 c5b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5b5 c5b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5b6 c5b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5b7 c5b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm6b OUTP VCN c5b VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascode for PLR
xm7b0 c7b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ a quarter of the sink on the same source, so the sampler sees both
xm7b1 c7b ERRB SOB VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7cb p7b VCN c7b VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascode, same drain level as the sink
xm7bb p8b ENB p7b VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ blocks the replica from the parked mirror in power-down
xm8b p8b p8b VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror input
xm9b0 OUTN p8b VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 4 units, push equals the sink
xm9b1 OUTN p8b VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9b2 OUTN p8b VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9b3 OUTN p8b VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmparkb p8b ENI VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ parks the push mirror

* short while WAKE is high, in power-down too
* The node must stand still when the presets open. Otherwise the Cb current of that moment
* becomes the K path's zero, and the multiplier goes on driving K times it into the node.
xmshort OUTP WAKE OUTN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ closes OUTP to OUTN

.ends cmult_output
