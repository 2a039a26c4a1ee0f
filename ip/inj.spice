* Test-charge injector: two equal switched cap_cmim units on the pad
.subckt inj PAD T0 T1 VDD VSS

* unit 0
xc0 PAD drive0 cap_cmim w=12.9u l=12.9u  $ 0.25 pF steps the loaded pad by about 25 mV
xn0 drive0 t0_n VSS VSS sg13_lv_nmos w=1u l=0.13u  $ edge well under the 26 ns pole
xp0 drive0 t0_n VDD VDD sg13_lv_pmos w=2u l=0.13u
xbn0 t0_n T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbp0 t0_n T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* unit 1
xc1 PAD drive1 cap_cmim w=12.9u l=12.9u
xn1 drive1 t1_n VSS VSS sg13_lv_nmos w=1u l=0.13u
xp1 drive1 t1_n VDD VDD sg13_lv_pmos w=2u l=0.13u
xbn1 t1_n T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbp1 t1_n T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends inj
