threshold: smallest avalanche pad step that counts, at mid code with CAL low
.include ../ip/core.spice
.include ../ip/amp.spice
.include ../bench/spad.spice
.include ../bench/sources.spice

* excess bias above the 60 V breakdown; the pad step ends near excess - 0.1 V
.param excess=0.2

vdd vdd 0 {vdd}
xreferences vcm vth ibias 0 references

* counting state: code 16, CAL low, hysteresis on
vlow low 0 0
vhigh high 0 {vdd}
vtrigger trigger 0 pwl(0 0 100n 0 101n 1 103n 1 104n 0)
xspad pad trigger 0 spad va={60 + excess}
* The comparator is auto-zeroed for the first 50 ns, as at power-up, so that its holds start defined.
vaz az 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xcore pad vcm vth ibias low low low low high az low high low low out vdd 0 core
xload out_load out vdd 0 sg13g2_buf_1

.control
set low = 0.05
set high = 0.6
set tripped = 0
set quiet = 0
let half = @vdd[dc] / 2
repeat 9
  let middle = ($low + $high) / 2
  alterparam excess = $&middle
  reset

  * A run that counts stops 20 ns after OUT is high and the avalanche is quenched,
  * because the pad peaks about 1 ns after the quench and nothing later changes the
  * figures. A quiet run goes on to 400 ns. delete drops the saves as well.
  delete all
  save pad out vdd xspad.hold
  stop when time > 100n when v(out) > $&half when v(xspad.hold) < 0.25
  tran 0.1n 400n
  let last_time = time[length(time) - 1]
  if last_time < 400n
    delete all
    let until = last_time + 20n
    stop when time > $&until
    resume
    let last_time = time[length(time) - 1]
  end

  meas tran out_peak max v(out) from=100n to=$&last_time
  meas tran pad_peak max v(pad) from=100n to=$&last_time
  meas tran pad_rest find v(pad) at=95n
  meas tran supply find v(vdd) at=95n
  let pad_step = pad_peak - pad_rest
  if out_peak > supply / 2
    set high = "$&middle"
    set tripped = "$&pad_step"
  else
    set low = "$&middle"
    set quiet = "$&pad_step"
  end
  destroy all
end
let tripped_step = $tripped
let quiet_step = $quiet
if tripped_step > 0 and quiet_step > 0
  let threshold_mv = 500 * (tripped_step + quiet_step)
  echo "threshold_mv = $&threshold_mv"
end
.endc
.end
