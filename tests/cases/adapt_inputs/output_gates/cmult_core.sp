* M1 pair, cascoded on side A
.subckt cmult_core VDD VSS OUTP OUTN G1A G1B SNA SNB
xm1a0 XA G1A m1a VSS sg13_lv_nmos w=2u l=1u
xm1a1 m1a G1A SNA VSS sg13_lv_nmos w=2u l=1u
xm1b1 XB G1B SNB VSS sg13_lv_nmos w=2u l=1u
xmsn SNA VDD sn_1 VSS sg13_lv_nmos w=0.15u l=10u
.ends cmult_core
