* Fully differential capacitance multiplier, 200 pF between OUTP and OUTN

.subckt cmult VDD VSS OUTP OUTN VBP VBN WAKE ENI ENB

* real capacitance on the node, 40 pF, sets the node loop's gain with the ESR
xcn OUTP OUTN cap_cmim w=163u l=163u

* node preset: while WAKE holds the error amplifier's coupling capacitors, the node is held at no
* differential voltage, so no charging current of Cb is stored as the zero of the K path when WAKE
* falls. Without it a supply ramp with EN high left the node 13 mV off and still slewing at the
* release, and the stored current drove it 22 mV the other way by 1.6 ms.
xmnpre OUTP WAKE OUTN VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ about 100 kohm at the node level, holds a full-scale Gm1 current within 10 mV; long for a low off leakage

xcore VDD VSS OUTP OUTN XA XB CAA CAB VG1A VG1B DAA DAB SNA SNB SC SOA SOB VTR VCN VCP VFN
+ VBP VBN cmult_core
xktune VDD VSS VK VPR VTR VCN VCP VBP VBN WAKE ENI ENB cmult_ktune
xoutput VDD VSS OUTP OUTN ERRA ERRB SOA SOB VCN ENI ENB cmult_output
xerramp VDD VSS SNA SNB SOA SOB ERRA ERRB VK VPR WAKE VBP ENB cmult_erramp
xadapt VDD VSS VG1A VG1B SC CAA CAB VFN VTR VBP VBN ENI ENB cmult_adapt

.ends cmult
