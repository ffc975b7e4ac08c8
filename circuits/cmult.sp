* Fully differential capacitance multiplier, 200 pF between OUTP and OUTN

.subckt cmult VDD VSS OUTP OUTN VBP VBN WAKE ENI ENB

* real capacitance on the node, 40 pF, sets the node loop's gain with the ESR
xcn OUTP OUTN cap_cmim w=163u l=163u

xcore VDD VSS OUTP OUTN XA XB CAA CAB VG1A VG1B DAA DAB SNA SNB SC SOA SOB VTR VCN VCP VBN
+ cmult_core
xfeed VDD VSS CAA CAB DAA DAB VG1A VG1B VBP VBN VFN cmult_feed
xktune VDD VSS VK VPR PRB VTR VCN VCP VBP VBN WAKE ENI ENB cmult_ktune
xoutput VDD VSS OUTP OUTN ERRA ERRB SOA SOB VCN WAKE ENI ENB cmult_output
xerramp VDD VSS SNA SNB SOA SOB ERRA ERRB VK VPR PRB WAKE VBP ENB cmult_erramp
xadapt VDD VSS VG1A VG1B SC CAA CAB VFN VTR VBP VBN ENI ENB cmult_adapt

.ends cmult
