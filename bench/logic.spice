* Calibration logic through d_cosim, with its bridges and the bench clock and reset
* clk and rst_n come from sources with 1 ns edges through 50 Ohm.
.subckt logic CMP CODE0 CODE1 CODE2 CODE3 CODE4 AZ CAL HYST DONE VDD VSS release=1u
vclock clock_source VSS pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
vreset reset_source VSS pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 50

abridge_in [CMP rst_n clk] [cmp_d rst_n_d clk_d] to_digital
.model to_digital adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p)

apzcal [cmp_d rst_n_d clk_d] [done_d hyst_d cal_d az_d code4_d code3_d code2_d code1_d code0_d] pzcal_logic
.model pzcal_logic d_cosim(simulation="$ROOT/build/cosim/pzcal_cosim.so" delay=200p)

abridge_out [done_d hyst_d cal_d az_d code4_d code3_d code2_d code1_d code0_d]
+ [DONE HYST CAL AZ CODE4 CODE3 CODE2 CODE1 CODE0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} input_load=1f t_rise=200p t_fall=200p)
.ends logic
