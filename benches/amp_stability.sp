amp_stability: drawn amplifier loop loaded by the comparator, loop gain by Tian's probe
.include ../bench/sources.spice
.include ../ip/bias.spice
.include ../ip/comp.spice

vdd vdd 0 {vdd}
vcm vcmsource 0 0.15
rcm vcmsource vcm 50
vth_source vth_source 0 {vth_level}
rth vth_source vth 1k

* bench bias current
ibias vdd ibias 10u
rbias ibias 0 10meg
xbias ibias iba ibc vdd 0 bias

* counting state for the load comparator, through a kit buffer
vlow_source low_source 0 0
rlow low_source low_in 50
xblow low low_in vdd 0 sg13g2_buf_2

* loop broken between OUT and the divider
vx xsource 0 0.15
rx xsource x 50
xota x inn out iba vdd 0 amp_ota
vprobe fb out dc 0 ac 0
iprobe 0 out dc 0 ac 0
xfeedback fb inn vcm 0 amp_feedback
xcomp_load out vth vcm low low low comp_load_out ibc vdd 0 comp
xload_out comp_load_buf comp_load_out vdd 0 sg13g2_buf_1

.control
save out fb i(vprobe)
op

* voltage then current injection
alter vprobe acmag=1
ac dec 50 1e4 3e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1e4 3e9

* Middlebrook's double-injection loop gain
let tv = -ac1.v(out)/ac1.v(fb)
let ti = (1 + i(vprobe))/(-i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)

* A failed meas keeps the old value, so start from values that fail the check.
let unity = -1
let phase = 1000
meas ac unity when loopdb=0 fall=1
meas ac phase find loopph at=unity
if unity > 0
  if phase < 0
    let pm = 180 + phase
    let fu = unity/1e6
    echo "phase_margin_deg = $&pm"
    echo "unity_gain_mhz = $&fu"
  end
end
.endc
.end
