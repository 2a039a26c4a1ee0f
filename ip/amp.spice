* amp: two-stage Miller op-amp in non-inverting gain of 2

.subckt amp INP OUT VCM IB VDD VSS
xota INP inn OUT IB VDD VSS amp_ota
xfeedback OUT inn VCM VSS amp_feedback
* estimated wire loads, drop once drawn
xwires INP inn OUT VSS amp_wires
.ends amp

.subckt amp_ota INP INN OUT IB VDD VSS
* tail bias
* 10 uA diode
xmb IB IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1
* 30 units, 300 uA tail
xmt tail IB VDD VDD sg13_lv_pmos w=240u l=0.5u ng=30

* input pair
* The pair sits in its own n-well tied to the tail, so most of its gate
* capacitance is bootstrapped. 450 um2 each, and 1u long to keep the
* length spread small against the pair's gm/Id
xm1 n1 INN tail tail sg13_lv_pmos w=450u l=1u ng=45
xm2 n2 INP tail tail sg13_lv_pmos w=450u l=1u ng=45

* mirror loads
* long loads, 330 um2 each for matching
xm3 n1 n1 VSS VSS sg13_lv_nmos w=110u l=3u ng=11
xm4 n2 n1 VSS VSS sg13_lv_nmos w=110u l=3u ng=11

* second-stage replica
* The second-stage current is copied from a replica of xm6 driven by the
* mirror gate n1, so the stage balances with n2 equal to n1. This removes
* the systematic offset from the threshold gap between the 3u loads and
* the 0.5u output device. Expect the second-stage current to follow the
* corner (about 210 uA at ss_cold, 370 uA at tt, 530 uA at ff_hot).
* 4 of the 24 fingers of xm6
xmr rd n1 VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4
* gate on the tail holds rd near 0.15 V, like OUT
xmrc pg tail rd VSS sg13_lv_nmos w=8u l=0.5u ng=1
* 4 of the 24 fingers of xm7
xmpr pg pg VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4

* second stage
* 24 units at the replica's current density
xm7 OUT pg VDD VDD sg13_lv_pmos w=192u l=0.5u ng=24
* wide and short so that it stays close to saturation with OUT at 0.15 V
xm6 OUT n2 VSS VSS sg13_lv_nmos w=144u l=0.5u ng=24

* Miller compensation
* 1.6 kOhm puts the zero in the left half plane for phase lead
xrz n2 nz VSS rppd w=2u l=12u
* 1.44 pF, bottom plate on OUT
xcc nz OUT cap_cmim w=31u l=31u
.ends amp_ota

.subckt amp_feedback OUT INN VCM VSS
* 5.0 kOhm each, equal geometry for the gain of 2
xrf OUT INN VSS rppd w=2u l=38.4u
xrg INN VCM VSS rppd w=2u l=38.4u
* 0.73 pF lead across Rf cancels the pole of the pair's gate capacitance on INN
xcf INN OUT cap_cmim w=22u l=22u
.ends amp_feedback

.subckt amp_wires INP INN OUT VSS
xcinp INP VSS cparasitic c=20f
xcinn INN VSS cparasitic c=10f
xcout OUT VSS cparasitic c=30f
.ends amp_wires
