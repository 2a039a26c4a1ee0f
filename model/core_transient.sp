model core transients: one avalanche at the trimmed code, then the count threshold at the pad and at OUTA
.param code=16
.param excess=2

.control
save pad out trigger vth xcore.outa

* isolated avalanche at the nominal excess bias
* The fits read OUTA only up to its first fall under 20 % of the peak, near 180 ns
* at tt, so the run stops at 300 ns if OUTA is back under 10 % of its peak by then.
* The stop adds a time point at 300 ns, so a run that must go on is made again in
* full to 1.2 us rather than resumed. delete drops the saves as well.
* The step may grow to 0.25 ns, as in benches/threshold.sp (doc/step_caps.md).
stop when time > 300n
tran 0.1n 1.2u 0 0.25n
let outa = v(xcore.outa)
let outa_rest = outa[0]
if outa[length(outa) - 1] - outa_rest > 0.1 * (vecmax(outa) - outa_rest)
  destroy all
  delete all
  save pad out trigger vth xcore.outa
  tran 0.1n 1.2u 0 0.25n
end
set wr_singlescale
set wr_vecnames
wrdata avalanche.dat v(trigger) v(pad) v(xcore.outa) v(out) v(vth)
destroy all

* smallest pad step that counts
set low = 0.05
set high = 0.6
set tripped = 0
set quiet = 0
set tripped_outa = 0
set quiet_outa = 0
let half = @vdd[dc] / 2
repeat 8
  let middle = ($low + $high) / 2
  alterparam excess = $&middle
  reset

  * A run that counts stops 20 ns after OUT is high and the avalanche is quenched,
  * as in benches/threshold.sp. delete drops the saves as well.
  delete all
  save pad out vdd xspad.hold xcore.outa
  stop when time > 100n when v(out) > $&half when v(xspad.hold) < 0.25
  tran 0.1n 300n 0 0.25n
  let last_time = time[length(time) - 1]
  if last_time < 300n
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
  meas tran outa_peak max v(xcore.outa) from=100n to=$&last_time
  meas tran outa_rest find v(xcore.outa) at=95n
  let pad_step = pad_peak - pad_rest
  let outa_step = outa_peak - outa_rest
  if out_peak > supply / 2
    set high = "$&middle"
    set tripped = "$&pad_step"
    set tripped_outa = "$&outa_step"
  else
    set low = "$&middle"
    set quiet = "$&pad_step"
    set quiet_outa = "$&outa_step"
  end
  destroy all
end
echo "threshold $tripped $quiet"
echo "threshold_outa $tripped_outa $quiet_outa"
.endc
.end
