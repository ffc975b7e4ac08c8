* tidmul top level
.include cmult.sp

.subckt tidmul VDD VSS INP INN OUTP OUTN IBIAS EN TM CLK SDO LVLA LVLB
+ VDDL RSTN CMP INJ_UP INJ_DN LVLSEL SDOL CMPEN

* control and bias
xwake VDD VSS EN TM READY VBN ENI ENB WAKE VDDL RSTN wake
xbias VDD VSS IBIAS ENI ENB VBN VBP VCMREF READY bias

* filter core
xgmi VDD VSS INP INN OUTP OUTN VCMC TM LVLA VBP VBN gm_input
xgmf VDD VSS OUTP OUTN VCMC TM LVLA VBP VBN gm_feedback
xcmfb VDD VSS OUTP OUTN VCMREF VCMC TM VBP VBN cmfb
xcmult VDD VSS OUTP OUTN VBP VBN WAKE ENI ENB cmult

* test mode
xinject VDD VSS TM RSTN INJ_UP INJ_DN SDOL SDO OUTP OUTN LVLA VBP VBN inject
xcomp VDD VSS CLK CMPEN OUTP LVLA LVLB LVLSEL RSTN CMP comparator

* wire load estimates
* OUTP and OUTN run to five blocks, about 300 um each at 0.1 fF/um on Metal2
cwoutp OUTP VSS 30f
cwoutn OUTN VSS 30f
cwout OUTP OUTN 5f
* bias lines run across the core, about 400 um each
cwvbn VBN VSS 40f
cwvbp VBP VDD 40f
cwvcmc VCMC VSS 20f
cwlvla LVLA VSS 30f
* the logic's synchroniser input and its wire; without it CMP was a bare inverter output, and at
* the first time step of a clock edge Newton now and then put it at the other rail for 3 ns
cwcmp CMP VSS 5f
.ends tidmul
