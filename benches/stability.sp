stability: amplifier loop and comparator auto-zero loop, loop gain by Tian's probe
.include ../bench/sources.spice
.include ../ip/amp.spice

vdd vdd 0 {vdd}
vcm vcmsource 0 0.15
rcm vcmsource vcm 50
vth_source vth_source 0 {vth_level}
rth vth_source vth 1k

* bench bias current
ibias vdd ibias 10u
rbias ibias 0 10meg
xbias ibias iba ibc vdd 0 bias

* logic levels through kit buffers: counting for the load, auto-zero for the AZ loop
vlow_source low_source 0 0
rlow low_source low_in 50
xblow low low_in vdd 0 sg13g2_buf_2
vhigh_source high_source 0 {vdd}
rhigh high_source high_in 50
xbhigh high high_in vdd 0 sg13g2_buf_2

* amplifier loop, broken between OUT and the divider, loaded by the comparator
vx xsource 0 0.15
rx xsource x 50
xota x inn out iba vdd 0 amp_ota
vprobe fb out dc 0 ac 0
iprobe 0 out dc 0 ac 0
xfeedback fb inn vcm 0 amp_feedback
xcomp_load out vth vcm low low low comp_load_out ibc vdd 0 comp
xload_out comp_load_buf comp_load_out vdd 0 sg13g2_buf_1

* auto-zero loop, broken between hold A and the auxiliary gate, fed by a whole amplifier
ibias2 vdd ibias2 10u
rbias2 ibias2 0 10meg
xbias2 ibias2 iba2 ibc2 vdd 0 bias
xamp x outa vcm iba2 vdd 0 amp
xpre outa vth gate_a hb steer steerb hystb d1 d2 cm ibc2 vdd 0 comp_pre
xaz d1 d2 hold_a hb high low steer steerb ibc2 vdd 0 comp_az
xfilter d1 d2 cm low vdd 0 comp_filter
xout d1 d2 cm low steerb hystb az_out vdd 0 comp_out
xcwires d1 d2 hold_a hb low az_out 0 comp_wires
xload_az az_buf az_out vdd 0 sg13g2_buf_1
vprobe_az gate_a hold_a dc 0 ac 0
iprobe_az 0 hold_a dc 0 ac 0

.control
save out fb i(vprobe) gate_a i(vprobe_az)
op

* amplifier: voltage then current injection
alter vprobe acmag=1
ac dec 50 1e4 3e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1e4 3e9
alter iprobe acmag=0

* Middlebrook's double-injection loop gain
let tv = -ac1.v(out)/ac1.v(fb)
let ti = (1 + i(vprobe))/(-i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)

* A failed meas keeps the old value, so start from values that fail the checks.
let unity = -1
let phase = 1000
meas ac unity when loopdb=0 fall=1
meas ac phase find loopph at=unity
if unity > 0
  if phase < 0
    let pm = 180 + phase
    let fu = unity/1e6
    echo "phase_margin_deg = $&pm"
    echo "amp_phase_margin_deg = $&pm"
    echo "unity_gain_mhz = $&fu"
  end
end

* auto-zero loop: voltage then current injection
alter vprobe_az acmag=1
ac dec 20 1k 10g
let vgate = v(gate_a)
alter vprobe_az acmag=0
alter iprobe_az acmag=1
ac dec 20 1k 10g

* T = 1/(v(gate_a) from the first run + forward current from the second) - 1
let forward = -i(vprobe_az)
let azloop = 1/(ac3.vgate + forward) - 1
let azloop_db = db(azloop)
let azloop_phase = 180*cph(azloop)/pi
let az_gain = -999
let az_crossover = -1
let az_phase = 999
meas ac az_gain find azloop_db at=1k
meas ac az_crossover when azloop_db=0 fall=1
meas ac az_phase find azloop_phase when azloop_db=0 fall=1
if az_gain gt -999
  echo "az_loop_gain_db = $&az_gain"
end
if (az_crossover gt 0) and (az_phase lt 999)
  let az_pm = 180 + az_phase
  echo "phase_margin_deg = $&az_pm"
  echo "az_phase_margin_deg = $&az_pm"
end
.endc
.end
