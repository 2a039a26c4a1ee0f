* amp_ota: two-stage Miller OTA with a follower output, for the amplifier

.subckt amp_ota INP INN OUT IB VDD VSS
* tail bias
* 10 uA diode
xmb IB IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1
* 44 units, 440 uA tail: the gm for the count edge at ss_cold. It keeps 182 mV over
* its vdsat at ss_cold, its tightest corner (schematic, at rest)
xmt tail IB VDD VDD sg13_lv_pmos w=352u l=0.5u ng=44

* input pair
* 450 um2 each, in an n-well on VDD. With the well on the tail, an avalanche
* step on X lifted the well with the tail and kicked n2 through xm2's
* drain-to-well junction, which slowed the count edge by about 0.6 ns at
* ss_cold. On VDD the body effect lifts the tail, so the pair keeps at least
* 158 mV over its vdsat (ff_hot) where it had 56 mV, and the gate-to-well
* capacitance that X now sees is taken out of CP in pzc. The 1.5 um length
* raises the source-gate voltage, which lifts the tail and adds to that margin.
xm1 n1 INN tail VDD sg13_lv_pmos w=300u l=1.5u ng=30
xm2 n2 INP tail VDD sg13_lv_pmos w=300u l=1.5u ng=30

* mirror loads
* 655 um2 each, since the loads dominate the input-referred mismatch. W/L stays
* near 37 to hold the mirror node, and so the pair's headroom, where it was.
xm3 n1 n1 VSS VSS sg13_lv_nmos w=156u l=4.2u ng=12
xm4 n2 n1 VSS VSS sg13_lv_nmos w=156u l=4.2u ng=12

* second-stage replica
* A copy of xm6 on the mirror gate n1 sets the current of xm7, so the stage
* balances with n2 close to n1. Its drain sits at pg, not at the level of outh,
* so the balance moves with the corner: the output offset is -0.5 mV at ss_cold
* and +0.8 mV at ff_hot.
* 2 of the 12 fingers of xm6
xmr pg n1 VSS VSS sg13_lv_nmos w=16u l=1u ng=2
* 2 of the 12 fingers of xm7
xmpr pg pg VDD VDD sg13_lv_pmos w=32u l=1u ng=2

* second stage
* 1 um long against the drift of the replica balance, 190 to 400 uA
xm7 outh pg VDD VDD sg13_lv_pmos w=192u l=1u ng=12
* 96 um2 keeps n2 light for the non-dominant pole
xm6 outh n2 VSS VSS sg13_lv_nmos w=96u l=1u ng=12

* output follower
* No NMOS can stay saturated with its drain on the 0.15 V output, since its
* saturation voltage is 0.1 to 0.14 V even in weak inversion. The second stage
* therefore drives outh, one gate-source voltage higher, and a follower with
* a resistor to VSS drives OUT. Short and wide for a low output resistance.
xmf VDD outh OUT VSS sg13_lv_nmos w=60u l=0.13u ng=12
* About 330 Ohm, 450 uA at the baseline. OUT can fall no faster than this
* resistor discharges it, and with 1 kOhm the loop lost control on the
* falling edge after a large avalanche and rang for 100 ns.
xrl OUT VSS VSS rppd w=12u l=15u

* Miller compensation
* Taken to OUT rather than outh, so the follower sits inside the Miller loop.
* 1.6 kOhm puts the zero in the left half plane
xrz n2 nz VSS rppd w=2u l=12u
* 1.35 pF for 55 deg at ff_hot
xcc nz OUT cap_cmim w=30u l=30u
.ends amp_ota
