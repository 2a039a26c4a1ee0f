* decap: supply decoupling between the core's rails, damped against the bond wires

.subckt decap VDD VSS
* The series resistor sets the damping. With about 2 nH of bond wire in the supply loop,
* 50 pF rings near 500 MHz, and 5 Ohm holds its Q near one.
xrdamp VDD top VSS rppd w=60u l=1u                     ; 5.1 to 6.0 Ohm over the corners, near sqrt(2 nH / 50 pF)
xmcap VSS top VSS VSS sg13_lv_nmos w=10u l=5u m=76     ; 47 to 50 pF of gate in inversion, long units so that little area goes to source and drain
.ends decap
