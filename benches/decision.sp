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

* search for the step at which the decision flips, to 19.5 uV
* Each run records the residue that OUTA carries at the sample over its level at the end
* of auto-zero: the step plus the avalanche's own tail. The first run, a step of 0, measures
* the tail. The decision flips near the step that cancels the tail and 8.5 % more of it, the
* part that the decision filter's lag leaves (fitted on the 63 runs of this bench in the
* clean-clone CI run of commit a1a52fa, at tt, ss_cold and ff_hot, where mismatch spreads the
* flip by 0.08 to 0.11 mV sigma about that prediction). The search takes the ends of a
* bracket 0.5 mV either side of the prediction as decided without runs, and probes where a
* logistic spread of 0.12 mV about the prediction puts half of the bracket's weight, at
* least a quarter of the bracket from either end, until the bracket is at most the
* resolution wide. Then it runs any end of the bracket that was only taken. If an end
* disagrees, the flip lies outside the 0.5 mV, and the search is made again by bisection
* between -5 and +5 mV, whose ends are checked in the same way; if one of those disagrees,
* the run prints no figure. A wrong prediction costs runs, not the figure. The yield bench
* writes its own resolution in this line (tools/model_bench.py).
set resolution = 19.54u
save v(out) v(vdd) v(inp)
set ok = 1
* phase 0 is the first run, 1 the search, 2 the ends, 3 the end of the search
let phase = 0
let pass = 1
let scale = 0.12m / 1.702
while phase lt 3
  let run = 1
  if phase eq 0
    let step = 0
  end
  if phase eq 1
    let width = hi - lo
    if width le $resolution
      let phase = 2
      let run = 0
    else
      if pass eq 1
        let plo = 1 / (1 + exp(-(lo - centre) / scale))
        let phi = 1 / (1 + exp(-(hi - centre) / scale))
        let middle = (plo + phi) / 2
        let step = centre + scale * ln(middle / (1 - middle))
      else
        let step = (lo + hi) / 2
      end
      if step lt lo + width / 4
        let step = lo + width / 4
      end
      if step gt hi - width / 4
        let step = hi - width / 4
      end
    end
  end
  if phase eq 2
    let run = 0
    if lo_run eq 0
      let step = lo
      let run = 1
    else
      if hi_run eq 0
        let step = hi
        let run = 1
      else
        let phase = 3
      end
    end
  end

  if run
    alter vstepsize dc = $&step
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
    set residue_now = "$&residue"
    set high = 0
    if dec gt 0.5
      set high = 1
    end
    * the search's vectors live in the constant plot, current again once the run is gone
    destroy all

    * the first run sets the bracket about the prediction, and counts in it like a search run
    let update = 0
    if phase eq 1
      let update = 1
    end
    if phase eq 0
      let centre = 1.085 * (step - $residue_now)
      let lo = centre - 0.5m
      let hi = centre + 0.5m
      let lo_run = 0
      let hi_run = 0
      if step gt lo and step lt hi
        let update = 1
      end
      let phase = 1
    end
    if update
      if $high
        let hi = step
        let hi_run = 1
        set residuehi = $residue_now
      else
        let lo = step
        let lo_run = 1
        set residuelo = $residue_now
      end
    end
    * phase 2: an end that was only taken
    if phase eq 2
      let agree = 1
      if lo_run eq 0
        if $high
          let agree = 0
        else
          let lo_run = 1
          set residuelo = $residue_now
        end
      else
        if $high
          let hi_run = 1
          set residuehi = $residue_now
        else
          let agree = 0
        end
      end
      if agree eq 0
        if pass eq 1
          let pass = 2
          let lo = -5m
          let hi = 5m
          let lo_run = 0
          let hi_run = 0
          let phase = 1
        else
          set ok = 0
          let phase = 3
          echo "residue not bracketed by steps of +-5 mV, no figure"
        end
      end
    end
  end
end

if $ok
  let offset_mv = 1000*($residuelo + $residuehi)/2
  let step_mv = 1000*(lo + hi)/2
  print offset_mv step_mv
end
.endc
.end
