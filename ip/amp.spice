* amp: two-stage Miller op-amp in non-inverting gain of 2

.subckt amp INP OUT VCM IB VDD VSS
xota INP inn OUT IB VDD VSS amp_ota
xfeedback OUT inn VCM VSS amp_feedback
.ends amp
