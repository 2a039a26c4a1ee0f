pzcal co-simulation check through d_cosim

* Run from the project root after "make cosim".

.param vdd=1.2

* Bench sources
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 0.525u 0 0.526u {vdd})
vcmp cmp 0 pulse(0 {vdd} 1.237u 1n 1n 50n 3u)

* Logic and bridges
abridge_in [cmp rst_n clk] [cmp_d rst_n_d clk_d] to_digital
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

apzcal [cmp_d rst_n_d clk_d] [done_d hyst_d cal_d az_d code4_d code3_d code2_d code1_d code0_d] pzcal_logic
.model pzcal_logic d_cosim(simulation="build/cosim/pzcal_cosim.so" delay=200p)

abridge_out [done_d hyst_d cal_d az_d code4_d code3_d code2_d code1_d code0_d]
+ [done hyst cal az code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)

* Code as a number
bcode code 0 v=(v(code4)>0.6 ? 16 : 0) + (v(code3)>0.6 ? 8 : 0) + (v(code2)>0.6 ? 4 : 0)
+ + (v(code1)>0.6 ? 2 : 0) + (v(code0)>0.6 ? 1 : 0)

.control
save rst_n cmp az cal hyst done code
tran 1n 5.2u

* Reset state and reset auto-zero
let code_rst = -1
meas tran code_rst find v(code) at=0.5u
if code_rst >= 0
  echo "reset_code = $&code_rst"
end
let cal_rst = -1
let hyst_rst = -1
let done_rst = -1
meas tran cal_rst max v(cal) from=0 to=1.2u
meas tran hyst_rst max v(hyst) from=0 to=1.2u
meas tran done_rst max v(done) from=0 to=1.2u
if cal_rst >= 0 & hyst_rst >= 0 & done_rst >= 0
  let reset_high_outputs = (cal_rst gt 0.6) + (hyst_rst gt 0.6) + (done_rst gt 0.6)
  echo "reset_high_outputs = $&reset_high_outputs"
end
let t_rst = -1
let t_az = -1
let t_az_end = -1
meas tran t_rst when v(rst_n)=0.6 rise=1
meas tran t_az when v(az)=0.6 rise=1
meas tran t_az_end when v(az)=0.6 fall=1
if t_rst > 0 & t_az > 0 & t_az_end > 0
  let reset_az_delay_ns = (t_az - t_rst)*1e9
  let reset_az_width_ns = (t_az_end - t_az)*1e9
  echo "reset_az_delay_ns = $&reset_az_delay_ns"
  echo "reset_az_width_ns = $&reset_az_width_ns"
end

* Auto-zero after the reference avalanche at 1.237 us
let t_az2 = -1
let t_az2_end = -1
meas tran t_az2 when v(az)=0.6 rise=2
meas tran t_az2_end when v(az)=0.6 fall=2
if t_az2 > 0 & t_az2_end > 0
  let az_delay_ns = t_az2*1e9 - 1237
  let az_width_ns = (t_az2_end - t_az2)*1e9
  echo "az_delay_ns = $&az_delay_ns"
  echo "az_width_ns = $&az_width_ns"
end

* First decision on the avalanche at 4.237 us, cmp low during cal
let t_cal = -1
let t_cal_end = -1
meas tran t_cal when v(cal)=0.6 rise=1
meas tran t_cal_end when v(cal)=0.6 fall=1
if t_cal > 0 & t_cal_end > 0
  let cal_delay_ns = t_cal*1e9 - 4237
  let cal_width_ns = (t_cal_end - t_cal)*1e9
  echo "cal_delay_ns = $&cal_delay_ns"
  echo "cal_width_ns = $&cal_width_ns"
end
let code_end = -1
meas tran code_end find v(code) at=5.1u
if code_end >= 0
  echo "decision_code = $&code_end"
end
.endc

.end
