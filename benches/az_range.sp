az_range: auto-zero null with VTH moved either side of its level
.include ../ip/core.spice
.include ../ip/amp.spice
.include ../bench/spad.spice
.include ../bench/sources.spice

.param vth_shift=0

vdd vdd 0 {vdd}
xreferences vcm vth_unused ibias 0 references
vth_source vth_source 0 {vth_level + vth_shift}
rth vth_source vth 1k

* pad at rest, code 16, auto-zero held
vlow low 0 0
vhigh high 0 {vdd}
vtrigger trigger 0 0
xspad pad trigger 0 spad
xcore pad vcm vth ibias low low low low high high low low low low out vdd 0 core
xload out_load out vdd 0 sg13g2_buf_1

.control
* The loop must null the first stage with VTH 5 mV off in either direction, which
* is where the amplifier's and the comparator's offsets can put it at 3 sigma.
let worst = 0
foreach shift -5m 0 5m
  alterparam vth_shift = $shift
  reset
  op
  let null = 1000 * (v(xcore.xcomp.d1) - v(xcore.xcomp.d2))
  let holds = 1000 * (v(xcore.xcomp.ha) - v(xcore.xcomp.hb))
  let step = 1000 * $shift
  echo "VTH shift $&step mV: D1 - D2 = $&null mV, HA - HB = $&holds mV"
  if abs(null) gt worst
    let worst = abs(null)
  end
  destroy all
end
echo "null_mv = $&worst"
.endc
.end
