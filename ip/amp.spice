* amp: two-stage Miller op-amp in non-inverting gain of 2

.subckt amp INP OUT VCM IB VDD VSS
xota INP inn OUT IB VDD VSS amp_ota
xfeedback OUT inn VCM VSS amp_feedback

* estimated wires between the two leaves
xcinn inn VSS cparasitic c=15f
xcout OUT VSS cparasitic c=10f
.ends amp
