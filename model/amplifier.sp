model amplifier and comparator: gain, step response, slew, clip and hysteresis
vdd vdd 0 {vdd}
xreferences vcm vth ibias 0 references
vlow low 0 0
vhigh high 0 {vdd}

* Both comparators are auto-zeroed for the first 50 ns. Their hold nodes have no DC path
* otherwise, and the operating point fails at ss_cold.
vaz az 0 pwl(0 {vdd} 50n {vdd} 51n 0)

* amplifier loaded by the comparator and the wire to it
* 20 mV step for the pole, then large steps for slew and clip
vinput input_source 0 dc 0.15 ac 1 pwl(0 0.15 100n 0.15 100.2n 0.17 300n 0.17 300.2n 0.5
+ 600n 0.5 600.2n 0.75 900n 0.75 900.2n 0 1.2u 0)
rinput input_source input 50
xamp input outa vcm iba vdd 0 amp
iba iba 0 10u
xload outa vth vcm low az high load_out ibl vdd 0 comp
ibl ibl 0 10u
xwire outa 0 cparasitic c=40f
xload_buffer load_buffer load_out vdd 0 sg13g2_buf_2

* comparator on a slow triangle, counting state with hysteresis
* It has its own references, because the amplifier's large steps kick VTH through the gates of
* the load comparator.
xreferences_ramp vcm_ramp vth_ramp ibias_ramp 0 references
vramp ramp_source 0 pwl(0 0.15 200n 0.15 1.2u 0.2 2.2u 0.12)
rramp ramp_source ramp 50
xcomp ramp vth_ramp vcm low az high compout ibc vdd 0 comp
ibc ibc 0 10u
xbuffer buffer compout vdd 0 sg13g2_buf_2

.control
save outa ramp compout vth_ramp vdd

* closed-loop gain
ac dec 10 1k 1meg
meas ac gain_low find vm(outa) at=10k
if gain_low > 0
  echo "amplifier gain $&gain_low"
end
destroy all

* The step may grow to 0.25 ns, as in benches/threshold.sp (doc/step_caps.md).
tran 0.1n 2.2u 0 0.25n

* Pole from the 10 to 90 % rise of the small step, with the load comparator counting. An AC
* analysis would see the comparator in auto-zero, the only state in which its operating point
* converges at every corner, and that state loads OUTA differently.
meas tran base find v(outa) at=95n
meas tran top find v(outa) at=290n
let low_level = base + 0.1 * (top - base)
let high_level = base + 0.9 * (top - base)
meas tran t_low when v(outa)=low_level rise=1 from=100n
meas tran t_high when v(outa)=high_level rise=1 from=100n

* slew, clip and the comparator's trips
let slope = deriv(v(outa))
meas tran slew max slope from=300n to=500n
meas tran clip_high max v(outa) from=650n to=900n
meas tran clip_low min v(outa) from=950n to=1.2u
meas tran supply find v(vdd) at=10n
let half = supply / 2
meas tran rise_time when v(compout)=half rise=1 from=200n
meas tran fall_time when v(compout)=half fall=1 from=1.2u
meas tran rise_trip find v(ramp) at=rise_time
meas tran fall_trip find v(ramp) at=fall_time
meas tran reference find v(vth_ramp) at=1.1u
if t_high > t_low and slew > 0 and clip_high > clip_low and rise_trip > fall_trip
  let amp_tau = (t_high - t_low) / ln(9)
  echo "amplifier tau $&amp_tau"
  echo "amplifier slew $&slew"
  echo "amplifier clip_high $&clip_high"
  echo "amplifier clip_low $&clip_low"
  echo "comparator rise_trip $&rise_trip"
  echo "comparator fall_trip $&fall_trip"
  echo "comparator reference $&reference"
end
.endc
.end
