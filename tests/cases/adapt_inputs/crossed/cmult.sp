* multiplier cut down to the nets the adaptive bias reads
.subckt cmult VDD VSS OUTP OUTN VBP
xcore VDD VSS OUTP OUTN VG1A VG1B SNA SNB cmult_core
xoutput VDD VSS ERRA ERRB OUTP OUTN cmult_output
xadapt VDD VSS VG1B VG1A VBP cmult_adapt
.ends cmult
