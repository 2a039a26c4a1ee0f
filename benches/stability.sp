* stability: amplifier loop gain by Tian's probe

vdd vdd 0 {vdd}
vcm vcmsource 0 0.15
rcm vcmsource vcm 50

* bench bias current
ibias vdd ibias 10u
rbias ibias 0 10meg
xbias ibias iba ibc vdd 0 bias

* loop broken between OUT and the divider
vx xsource 0 0.15
rx xsource x 50
xota x inn out iba vdd 0 amp_ota
vprobe fb out dc 0 ac 0
iprobe 0 out dc 0 ac 0
xfeedback fb inn vcm 0 amp_feedback
xwires x inn out 0 amp_wires
* comparator input stand-in, replace with comp
cload out 0 0.35p

* closed-loop copy on its own bias
ibias2 vdd ibias2 10u
rbias2 ibias2 0 10meg
xbias2 ibias2 iba2 ibc2 vdd 0 bias
xamp x out2 vcm iba2 vdd 0 amp
cload2 out2 0 0.35p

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
    echo "unity_gain_mhz = $&fu"
  end
end
.endc

.end
