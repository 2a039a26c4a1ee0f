* Calibration logic through d_cosim, with its bridges and the bench clock and reset
* rst_n comes from a source with a 1 ns edge through 50 Ohm. The 10 MHz clock is a digital
* oscillator, rising 50.51 ns after time zero and every 100 ns after, where the earlier
* analog clock (1 ns edges through 50 Ohm) crossed the input bridge's threshold. Its edges
* reach only the logic, so the analog solver no longer steps through two clock ramps every
* period: a calibrate run took 0.85 times the time (against the analog clock's deck at tt, RQ CD
* 0.7, sample 1, alone, pzc and amp extracted). On all 33 calibrate runs the codes and zero
* errors stayed the same and the calibration times came out 0.5 ns shorter (clean-clone CI
* runs of commits a1a52fa and 9ff0366), since the bridge saw the analog clock only at the
* solver's next timepoint, near the end of its ramp.
.subckt logic CMP CODE0 CODE1 CODE2 CODE3 CODE4 AZ CAL HYST DONE VDD VSS release=1u
vreset reset_source VSS pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 50
* init_phase -1.836 degrees is 0.51 ns of the 100 ns period; the control input is unused
vclock_control clock_control VSS 0
aclock clock_control clk_d clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=-1.836)

abridge_in [CMP rst_n] [cmp_d rst_n_d] to_digital
.model to_digital adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p)

apzcal [cmp_d rst_n_d clk_d] [done_d hyst_d cal_d az_d code4_d code3_d code2_d code1_d code0_d] pzcal_logic
.model pzcal_logic d_cosim(simulation="$ROOT/build/cosim/pzcal_cosim.so" delay=200p)

abridge_out [done_d hyst_d cal_d az_d code4_d code3_d code2_d code1_d code0_d]
+ [DONE HYST CAL AZ CODE4 CODE3 CODE2 CODE1 CODE0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} input_load=1f t_rise=200p t_fall=200p)
.ends logic
