* adaptive bias input devices
.subckt cmult_adapt VDD VSS INA INB EA EB VBP
xm14a fa VBP VDD VDD sg13_lv_pmos w=1u l=10u
xm13a VSS INA fa fa sg13_lv_pmos w=1u l=1u
xm14b fb VBP VDD VDD sg13_lv_pmos w=1u l=10u
xm13b VSS INB fb fb sg13_lv_pmos w=1u l=1u
xm16a vx EA fb fb sg13_lv_pmos
+ w=0.2u l=1u
xm16b vx EB fa fa sg13_lv_pmos w=0.2u l=1u  $ comment after the card
.ends cmult_adapt
