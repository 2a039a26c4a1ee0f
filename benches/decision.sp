decision: residual offset of the comparator after auto-zero, referred to OUTA, on the logic's timing
.include ../bench/sources.spice
.include ../ip/amp.spice
.include ../bench/spad.spice

* supplies and bias
vdd vdd 0 {vdd}
ibias_source 0 ibias 10u
rbias ibias 0 10meg
xbias ibias iba ib vdd 0 bias

* baseline, previous level and residue step, all on VCM
* OUTA follows VCM one to one, so a step of VCM is a step of the amplifier output.
* The op point is taken 10 mV above the baseline, so the holds start away from
* their final value and the 500 ns of auto-zero must settle them.
vbase base 0 dc 0.15 ac 1
vprev prev base pwl(0 10m 20n 10m 21n 0)
bstep vcm_source prev v = v(stepshape)*v(stepsize)
vstepshape stepshape 0 pwl(0 0 550n 0 551n 1)
vstepsize stepsize 0 dc 0
rcm vcm_source vcm 50

* pad, network near the trimmed code, amplifier
* pzcal ends auto-zero 2.6 to 2.7 us after an avalanche, so the next one, 3 us after
* it, comes 0.3 to 0.4 us later. It fires at 850 ns and swings OUTA by about 0.3 V.
vtrigger trigger 0 pwl(0 0 850n 0 851n 1 853n 1 854n 0)
xspad pad trigger 0 spad
vlow low 0 0
vhigh high 0 {vdd}
xpzc pad x vcm low low low high low vdd 0 pzc
xamp x inp vcm iba vdd 0 amp

* threshold, VTH level above the baseline through 1 kOhm
vvth vth_src 0 {vth_level}
rvth vth_src vth 1k

* logic inputs through kit buffers
* CAL rises 200 ns and cmp is sampled 400 ns after the comparator's edge, the earliest
* that the two synchronising flops allow (the edge is about 5 ns after the trigger).
vaz az_src 0 pwl(0 {vdd} 500n {vdd} 501n 0)
raz az_src az_in 50
xbaz az az_in vdd 0 sg13g2_buf_2
vcal cal_src cal_level pwl(0 0 1055n 0 1056n {vdd})
vcalnoise cal_level 0 dc 0
rcal cal_src cal_in 50
xbcal cal cal_in vdd 0 sg13g2_buf_2
vhyst hyst_src 0 0
rhyst hyst_src hyst_in 50
xbhyst hyst hyst_in vdd 0 sg13g2_buf_2

* comparator and its load
xc inp vth vcm cal az hyst out ib vdd 0 comp
xload out_buf out vdd 0 sg13g2_buf_1

.control
* sample 400 ns after the comparator's edge
set tstop = 1255n
set tlast = 1254n

* noise estimates
* Two parts add at the decision. The auto-zero part is the loop's own noise frozen
* on the holds, taken at the auto-zero operating point and referred to OUTA by the
* closed-loop gain from INP to the holds at 1 kHz. The decision part is the first
* stage's noise while CAL is high, with the filter in and the holds frozen: CAL is
* raised with AZ still high, so that the loop still sets the operating point, and
* the holds are made 1 F in small signal, which opens the loop for .noise. It is
* referred to OUTA by the open stage's gain at 1 kHz. Both are counted from 200 kHz,
* since slower noise is the same at the end of auto-zero and at the sample about
* 0.8 us later, and cancels.
ac dec 10 1k 10g
let hold_gain = mag(v(xc.ha)[0] - v(xc.hb)[0])
set hold_gain = "$&hold_gain"
destroy all
noise v(xc.ha,xc.hb) vbase dec 20 200k 10g
setplot noise2
let hold_noise = onoise_total
set hold_noise = "$&hold_noise"
destroy all

let supply = @vdd[dc]
alter vcalnoise dc = $&supply
* c1 is the capacitor inside the kit's cap_cmim subcircuit. A name that the kit no longer
* has makes ngspice print an error, which voids the run.
alter @c.xc.xaz.xca.c1[m] = 1e12
alter @c.xc.xaz.xcb.c1[m] = 1e12
ac dec 10 1k 10g
let stage_gain = mag(v(xc.d2)[0] - v(xc.d1)[0])
set stage_gain = "$&stage_gain"
destroy all
noise v(xc.d2,xc.d1) vbase dec 20 200k 10g
setplot noise2
let stage_noise = onoise_total
set stage_noise = "$&stage_noise"
destroy all
alter @c.xc.xaz.xca.c1[m] = 1
alter @c.xc.xaz.xcb.c1[m] = 1
alter vcalnoise dc = 0

let az_noise_mv_est = 1000*$hold_noise/$hold_gain
let decision_noise_mv_est = 1000*$stage_noise/$stage_gain
let noise_mv_est = sqrt(az_noise_mv_est^2 + decision_noise_mv_est^2)
let noise_3sigma_mv_est = 3 * noise_mv_est
let cal_gain = $stage_gain
print az_noise_mv_est decision_noise_mv_est noise_mv_est noise_3sigma_mv_est cal_gain
echo "the noise figures are estimates from .noise, because ngspice devices are silent in transient"

* bisection, 9 steps to 20 uV
* Each run records the residue that OUTA carries at the sample over its level at
* the end of auto-zero, which holds the avalanche's own tail besides the step.
* The comparator flips near the step that cancels that tail, which the first run
* (a step of 0) measures. Midpoints more than 0.5 mV from there are taken as
* decided without a run, and rounds 9 and 10 run any end of the final bracket
* that was only taken, the +-5 mV ends included. If one disagrees, the search is
* repeated with every midpoint run.
save v(out) v(vdd) v(inp)
set ok = 1
set margin = 0.5m
set searching = 1
while $searching
  set lo = -5m
  set hi = 5m
  set lo_run = 0
  set hi_run = 0
  set agree = 1
  let n = 0
  while n lt 11
    set run = 1
    if n lt 9
      let mid = ($lo + $hi)/2
      set step = "$&mid"
      if n gt 0
        if mid lt $estimate - $margin
          set run = 0
          set lo = $step
          set lo_run = 0
        end
        if mid gt $estimate + $margin
          set run = 0
          set hi = $step
          set hi_run = 0
        end
      end
    end
    if n eq 9
      set step = $lo
      if $lo_run
        set run = 0
      end
    end
    if n eq 10
      set step = $hi
      if $hi_run
        set run = 0
      end
    end

    if $run
      alter vstepsize dc = $step
      * The step may grow to 2 ns. Against a 0.5 ns cap, four ff_hot draws moved by at
      * most 4.5 uV with it and by up to 13.8 uV with a 1 ns cap, in 0.87 times the 1 ns
      * cap's time; a 5 ns cap moved them by up to 14.7 uV (doc/step_caps.md).
      tran 0.2n $tstop 0 2n
      meas tran stored find v(inp) at=500n
      meas tran sampled find v(inp) at=$tlast
      let residue = sampled - stored
      let dec = v(out)[length(v(out))-1]/v(vdd)[length(v(vdd))-1]
      let last = time[length(time)-1]
      if last lt $tlast
        set ok = 0
      end
      if n eq 0
        let estimate = $step - residue
        set estimate = "$&estimate"
      end
      if n lt 9
        if dec gt 0.5
          set hi = $step
          set hi_run = 1
          set residuehi = "$&residue"
        else
          set lo = $step
          set lo_run = 1
          set residuelo = "$&residue"
        end
      end
      if n eq 9
        set residuelo = "$&residue"
        if dec gt 0.5
          set agree = 0
        end
      end
      if n eq 10
        set residuehi = "$&residue"
        if dec lt 0.5
          set agree = 0
        end
      end
      destroy all
    end
    let n = n + 1
  end

  set searching = 0
  if not $agree
    if $margin lt 1
      set margin = 1
      set searching = 1
    else
      set ok = 0
      echo "residue not bracketed by steps of +-5 mV, no figure"
    end
  end
end

if $ok
  let offset_mv = 1000*($residuelo + $residuehi)/2
  let step_mv = 1000*($lo + $hi)/2
  print offset_mv step_mv
end
.endc
.end
