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
* HYST rises only when auto-zero ends, as the logic drives it. With HYST high during auto-zero,
* the output's hysteresis source feeds back into D2, and draws whose output rests near its trip
* point get two operating points that gmin stepping cannot reach (doc/operating_point.md).
vaz az 0 pwl(0 {vdd} 50n {vdd} 51n 0)
vhyst hyst 0 pwl(0 0 50n 0 51n {vdd})
xcore pad vcm vth ibias low low low low high az low hyst low low out vdd 0 core
xload out_load out vdd 0 sg13g2_buf_1

.control
let half = @vdd[dc] / 2

* bisection, 9 steps to 1.1 mV of excess
* The first run (0.325 V) normally counts, and we use it to predict where the
* count is lost. OUTA 2 ns before OUT rises is taken as the level that the
* comparator needs, and near the trip the OUTA peak falls by about 0.105 V per
* volt of excess. Both were fitted on two samples each at tt, ss_cold and ff_hot,
* where the prediction fell within 2.1 mV of the flip. Midpoints more than 8 mV
* from it are taken as decided without a run, and rounds 9 and 10 run any end of
* the final bracket that was only taken. The ends 0.05 and 0.6 stay unrun, as in
* the full search, which prints no figure when it ends on one of them. If an end
* disagrees, or the first run does not count, every midpoint is run.
set margin = 8m
set estimate = 0.325
set searching = 1
while $searching
  set low = 0.05
  set high = 0.6
  set low_known = 1
  set high_known = 1
  set tripped = 0
  set quiet = 0
  set agree = 1
  let n = 0
  while n lt 11
    set run = 1
    if n lt 9
      let middle = ($low + $high) / 2
      set step = "$&middle"
      if n gt 0
        if middle lt $estimate - $margin
          set run = 0
          set low = $step
          set low_known = 0
        end
        if middle gt $estimate + $margin
          set run = 0
          set high = $step
          set high_known = 0
        end
      end
    end
    if n eq 9
      set step = $low
      if $low_known
        set run = 0
      end
    end
    if n eq 10
      set step = $high
      if $high_known
        set run = 0
      end
    end

    if $run
      alterparam excess = $step
      reset

      * A run that counts stops 20 ns after OUT is high and the avalanche is quenched,
      * because the pad peaks about 1 ns after the quench and nothing later changes the
      * figures. A quiet run stops once OUTA is under VTH 50 ns or more after the trigger:
      * a count comes 10 to 14 ns after the trigger, OUTA peaks about 8 ns after it and
      * only falls from there to its baseline, 13 to 15 mV under VTH, and 50 ns after the
      * trigger it is already 10 to 11.5 mV under VTH (runs of 0.2 to 0.24 V of excess
      * to 400 ns, one sample at each corner, on the decks of the clean-clone CI run of
      * commit a1a52fa, pzc and amp extracted). A run whose OUTA stays over VTH goes on to
      * 400 ns. delete drops the saves as well.
      * The step may grow to 0.25 ns (tran's own cap is its 0.1 ns output step). On four
      * ss_cold draws it moved the figure by at most 0.33 mV, within the search's
      * resolution, at 0.6 times the run time; a 0.5 ns cap moved it by 2.4 mV
      * (doc/step_caps.md).
      delete all
      save pad out vdd xspad.hold xcore.outa vth
      stop when time > 100n when v(out) > $&half when v(xspad.hold) < 0.25
      stop when time > 150n when v(xcore.outa) < v(vth)
      tran 0.1n 400n 0 0.25n
      let last_time = time[length(time) - 1]
      let out_last = v(out)[length(v(out)) - 1]
      if last_time < 400n and out_last > half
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

      * prediction, from the first run only
      * The figures are taken with let, not meas, so that the bench prints nothing new.
      if n eq 0
        if out_peak > supply / 2
          let out_high = (v(out) gt half) * (time gt 100n)
          let decision_time = vecmin(time + (1 - out_high)) - 2n
          let index = floor(mean(time le decision_time) * length(time) + 0.5) - 1
          let outa = v(xcore.outa)
          let slope = (outa[index + 1] - outa[index]) / (time[index + 1] - time[index])
          let level = outa[index] + slope * (decision_time - time[index])
          let estimate = $step - (vecmax(outa) - level) / 0.105
          set estimate = "$&estimate"
        else
          set margin = 1
        end
      end

      if out_peak > supply / 2
        set tripped = "$&pad_step"
        if n lt 9
          set high = $step
          set high_known = 1
        end
        if n eq 9
          set agree = 0
        end
      else
        set quiet = "$&pad_step"
        if n lt 9
          set low = $step
          set low_known = 1
        end
        if n eq 10
          set agree = 0
        end
      end
      destroy all
    end
    let n = n + 1
  end

  set searching = 0
  if not $agree
    set margin = 1
    set searching = 1
  end
end

let tripped_step = $tripped
let quiet_step = $quiet
if tripped_step > 0 and quiet_step > 0
  let threshold_mv = 500 * (tripped_step + quiet_step)
  echo "threshold_mv = $&threshold_mv"
end
.endc
.end
