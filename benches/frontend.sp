frontend: calibration from reset, then a burst of avalanches and test charges
.include ../ip/core.spice
.include ../ip/amp.spice
.include ../bench/spad.spice
.include ../bench/sources.spice
.include ../bench/logic.spice
.include ../bench/supply.spice

* board supply, and the chip's rails behind the bond wires
vdd vdd 0 {vdd}
xbond vdd 0 chip_vdd chip_vss bondwires
xreferences vcm vth ibias 0 references

* Avalanche train every 3 us through calibration, then a burst at mixed spacings
* 24.0/24.2 us is the 200 ns pair, 26.0/26.1 us the 100 ns pair.
vtrigger trigger 0 pwl(
+ 0.3u 0 0.301u 1 0.303u 1 0.304u 0
+ 3.3u 0 3.301u 1 3.303u 1 3.304u 0
+ 6.3u 0 6.301u 1 6.303u 1 6.304u 0
+ 9.3u 0 9.301u 1 9.303u 1 9.304u 0
+ 12.3u 0 12.301u 1 12.303u 1 12.304u 0
+ 15.3u 0 15.301u 1 15.303u 1 15.304u 0
+ 18.3u 0 18.301u 1 18.303u 1 18.304u 0
+ 21.3u 0 21.301u 1 21.303u 1 21.304u 0
+ 24.0u 0 24.001u 1 24.003u 1 24.004u 0
+ 24.2u 0 24.201u 1 24.203u 1 24.204u 0
+ 26.0u 0 26.001u 1 26.003u 1 26.004u 0
+ 26.1u 0 26.101u 1 26.103u 1 26.104u 0
+ 28.0u 0 28.001u 1 28.003u 1 28.004u 0
+ 28.5u 0 28.501u 1 28.503u 1 28.504u 0
+ 29.3u 0 29.301u 1 29.303u 1 29.304u 0
+ 30.0u 0 30.001u 1 30.003u 1 30.004u 0
+ 38.0u 0 38.001u 1 38.003u 1 38.004u 0
+ 39.0u 0 39.001u 1 39.003u 1 39.004u 0
+ 40.5u 0 40.501u 1 40.503u 1 40.504u 0
+ 43.0u 0 43.001u 1 43.003u 1 43.004u 0)
xspad pad trigger 0 spad

* Test charges: pairs 200 ns apart at 32 us and 100 ns apart at 36 us
vt0 t0_source 0 pwl(0 0 32u 0 32.001u {vdd} 34u {vdd} 34.001u 0 36u 0 36.001u {vdd})
rt0 t0_source t0 50
vt1 t1_source 0 pwl(0 0 32.2u 0 32.201u {vdd} 34.1u {vdd} 34.101u 0 36.1u 0 36.101u {vdd})
rt1 t1_source t1 50

xcore pad vcm vth ibias code0 code1 code2 code3 code4 az cal hyst t0 t1 out chip_vdd chip_vss core
xload out_load out vdd 0 sg13g2_buf_1
xlogic out code0 code1 code2 code3 code4 az cal hyst done vdd 0 logic release=0.7u

.control
save trigger out done t0 t1 xcore.outa vth pad code0 code1 code2 code3 code4 az cal chip_vdd chip_vss
* The step may grow to 1 ns between edges. A 0.2 ns cap moved the delay by under
* 0.01 ns at three times the run time.
tran 0.2n 45u 0 1n
set wr_singlescale
set wr_vecnames
wrdata frontend.dat v(trigger) v(out) v(done) v(t0) v(t1) v(xcore.outa) v(vth) v(code0) v(code1) v(code2) v(code3) v(code4) v(chip_vdd) v(chip_vss)
.endc
.end
