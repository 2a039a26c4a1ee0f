model amplifier and comparator: closed-loop AC, large steps and hysteresis
vdd vdd 0 {vdd}
xreferences vcm vth ibias 0 references
vlow low 0 0
vhigh high 0 {vdd}

* Both comparators are auto-zeroed for the first 50 ns. Their hold nodes have no DC path
* otherwise, and the operating point fails at ss_cold.
vaz az 0 pwl(0 {vdd} 50n {vdd} 51n 0)

* amplifier loaded by the comparator and the wire to it
vinput input_source 0 dc 0.15 ac 1 pwl(0 0.15 100n 0.15 101n 0.5 400n 0.5 401n 0.75 700n 0.75 701n 0 1u 0)
rinput input_source input 50
xamp input outa vcm iba vdd 0 amp
iba iba 0 10u
xload outa vth low az high load_out ibl vdd 0 comp
ibl ibl 0 10u
xwire outa 0 cparasitic c=40f
xload_buffer load_buffer load_out vdd 0 sg13g2_buf_2

* comparator on a slow triangle, counting state with hysteresis
* It has its own references, because the amplifier's large steps kick VTH through the gates of
* the load comparator.
xreferences_ramp vcm_ramp vth_ramp ibias_ramp 0 references
vramp ramp_source 0 pwl(0 0.15 200n 0.15 1.2u 0.2 2.2u 0.12)
rramp ramp_source ramp 50
xcomp ramp vth_ramp low az high compout ibc vdd 0 comp
ibc ibc 0 10u
xbuffer buffer compout vdd 0 sg13g2_buf_2

.control
save outa ramp compout vth_ramp vdd
ac dec 50 1k 10g
let gain_db = vdb(outa)
meas ac gain_low find gain_db at=10k
let gain_target = gain_low - 3.0103
meas ac bandwidth when gain_db=gain_target fall=1
if bandwidth > 0
  let amp_gain = 10 ^ (gain_low / 20)
  let amp_tau = 1 / (2 * pi * bandwidth)
  echo "amplifier gain $&amp_gain"
  echo "amplifier tau $&amp_tau"
end
destroy all

tran 0.1n 2.2u
let slope = deriv(v(outa))
meas tran slew max slope from=100n to=300n
meas tran clip_high max v(outa) from=450n to=700n
meas tran clip_low min v(outa) from=750n to=1u
meas tran supply find v(vdd) at=10n
let half = supply / 2
meas tran rise_time when v(compout)=half rise=1 from=200n
meas tran fall_time when v(compout)=half fall=1 from=1.2u
meas tran rise_trip find v(ramp) at=rise_time
meas tran fall_trip find v(ramp) at=fall_time
meas tran reference find v(vth_ramp) at=1.1u
if slew > 0 and clip_high > clip_low and rise_trip > fall_trip
  echo "amplifier slew $&slew"
  echo "amplifier clip_high $&clip_high"
  echo "amplifier clip_low $&clip_low"
  echo "comparator rise_trip $&rise_trip"
  echo "comparator fall_trip $&fall_trip"
  echo "comparator reference $&reference"
end
.endc
.end
