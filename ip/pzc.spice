* Compensation network: RZ || CZ[4:0] from the pad to X, RP || CP from X to VCM
.subckt pzc PAD X VCM B0 B1 B2 B3 B4 VDD VSS

* zero resistor RZ, 1.49 MOhm at tt
xrz1 PAD rz1 VSS rhigh w=0.5u l=115u  $ 0.5 um keeps the body short; the four segments lie folded side by side
xrz2 rz1 rz2 VSS rhigh w=0.5u l=115u
xrz3 rz2 rz3 VSS rhigh w=0.5u l=115u
xrz4 rz3 X VSS rhigh w=0.5u l=115u

* base capacitor C0, seven units always on X
xc0_0 PAD X cap_cmim w=5.32u l=5.32u  $ 0.30 pF: drawn, code 0 sits near 0.63 of the pad pole at ss_cold and code 31 near 1.47 at ff_hot
xc0_1 PAD X cap_cmim w=5.32u l=5.32u
xc0_2 PAD X cap_cmim w=5.32u l=5.32u
xc0_3 PAD X cap_cmim w=5.32u l=5.32u
xc0_4 PAD X cap_cmim w=5.32u l=5.32u
xc0_5 PAD X cap_cmim w=5.32u l=5.32u
xc0_6 PAD X cap_cmim w=5.32u l=5.32u

* bit capacitors, 2^k units with their bottom plates steered
* Each bit has a twin from its bottom plate to X. With the bit on the twin is shorted, and with
* the bit off it replaces the unit on X, so the capacitance on X and the fast pole hold over code.
* bit 0
xcu0_0 PAD bottom0 cap_cmim w=5.32u l=5.32u  $ 43 fF unit, 45 fF with the fringe of the drawn array; seven for C0 and 31 bits span 5.4:1
xct0 bottom0 X cap_cmim w=5.48u l=5.48u  $ 6 % above the bit's units, for the plate parasitics that a bit brings onto X when on; bottom plate on X, where its load is constant
xon0 X B0 bottom0 VSS sg13_lv_nmos w=0.30u l=0.13u  $ binary width gives every bit the same RC, about 0.1 ns
xoff0 bottom0 bit_n0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xinvn0 bit_n0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinvp0 bit_n0 B0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* bit 1
xcu1_0 PAD bottom1 cap_cmim w=5.32u l=5.32u
xcu1_1 PAD bottom1 cap_cmim w=5.32u l=5.32u
xct1 bottom1 X cap_cmim w=7.77u l=7.77u
xon1 X B1 bottom1 VSS sg13_lv_nmos w=0.60u l=0.13u
xoff1 bottom1 bit_n1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xinvn1 bit_n1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinvp1 bit_n1 B1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* bit 2
xcu2_0 PAD bottom2 cap_cmim w=5.32u l=5.32u
xcu2_1 PAD bottom2 cap_cmim w=5.32u l=5.32u
xcu2_2 PAD bottom2 cap_cmim w=5.32u l=5.32u
xcu2_3 PAD bottom2 cap_cmim w=5.32u l=5.32u
xct2 bottom2 X cap_cmim w=11.01u l=11.01u
xon2 X B2 bottom2 VSS sg13_lv_nmos w=1.20u l=0.13u
xoff2 bottom2 bit_n2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u
xinvn2 bit_n2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinvp2 bit_n2 B2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* bit 3
xcu3_0 PAD bottom3 cap_cmim w=5.32u l=5.32u
xcu3_1 PAD bottom3 cap_cmim w=5.32u l=5.32u
xcu3_2 PAD bottom3 cap_cmim w=5.32u l=5.32u
xcu3_3 PAD bottom3 cap_cmim w=5.32u l=5.32u
xcu3_4 PAD bottom3 cap_cmim w=5.32u l=5.32u
xcu3_5 PAD bottom3 cap_cmim w=5.32u l=5.32u
xcu3_6 PAD bottom3 cap_cmim w=5.32u l=5.32u
xcu3_7 PAD bottom3 cap_cmim w=5.32u l=5.32u
xct3 bottom3 X cap_cmim w=15.59u l=15.59u
xon3 X B3 bottom3 VSS sg13_lv_nmos w=2.40u l=0.13u
xoff3 bottom3 bit_n3 VSS VSS sg13_lv_nmos w=2.40u l=0.13u
xinvn3 bit_n3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinvp3 bit_n3 B3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* bit 4
xcu4_0 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_1 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_2 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_3 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_4 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_5 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_6 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_7 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_8 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_9 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_10 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_11 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_12 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_13 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_14 PAD bottom4 cap_cmim w=5.32u l=5.32u
xcu4_15 PAD bottom4 cap_cmim w=5.32u l=5.32u
xct4 bottom4 X cap_cmim w=22.07u l=22.07u
xon4 X B4 bottom4 VSS sg13_lv_nmos w=4.80u l=0.13u
xoff4 bottom4 bit_n4 VSS VSS sg13_lv_nmos w=4.80u l=0.13u
xinvn4 bit_n4 B4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinvp4 bit_n4 B4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* pole resistor RP and capacitor CP to VCM
xrp X VCM VSS rppd w=2u l=16u  $ 2.1 kOhm with CP puts the fast pole near 26.5 ns at tt
xcp0 X VCM cap_cmim w=40.25u l=40.25u  $ 4 x 2.44 pF, set with the array, the amplifier input and the extracted wiring on X
xcp1 X VCM cap_cmim w=40.25u l=40.25u
xcp2 X VCM cap_cmim w=40.25u l=40.25u
xcp3 X VCM cap_cmim w=40.25u l=40.25u
.ends pzc
