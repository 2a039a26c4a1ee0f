calibrate: trim search from reset, then the trimmed zero against the pad pole
.include ../ip/core.spice
.include ../ip/amp.spice
.include ../bench/spad.spice
.include ../bench/sources.spice
.include ../bench/logic.spice

* A negative reset_after_us draws the reset phase from the run's seed.
.param rqcd=1
.param reset_after_us=-1
.param phase_draw=aunif(1.5u, 1.5u)
.param reset_after={reset_after_us}
.param release={0.2u + (reset_after >= 0 ? reset_after * 1u : phase_draw)}
.param force=0
.param forced_code=0

vdd vdd 0 {vdd}
xreferences vcm vth ibias 0 references

* avalanche every 3 us from 0.2 us
vtrigger trigger 0 pulse(0 1 0.2u 1n 1n 2n 3u)
xspad pad trigger 0 spad rqcd={rqcd}
ipad 0 pad dc 0 ac 0

* The code reaches the core through kit muxes, so that the AC run after the search
* can hold the found code on the same circuit.
vforce force 0 {force * vdd}
vforced0 forced0 0 {vdd * (floor(forced_code / 1) - 2 * floor(forced_code / 2))}
vforced1 forced1 0 {vdd * (floor(forced_code / 2) - 2 * floor(forced_code / 4))}
vforced2 forced2 0 {vdd * (floor(forced_code / 4) - 2 * floor(forced_code / 8))}
vforced3 forced3 0 {vdd * (floor(forced_code / 8) - 2 * floor(forced_code / 16))}
vforced4 forced4 0 {vdd * (floor(forced_code / 16) - 2 * floor(forced_code / 32))}
xmux0 code0 search0 forced0 force vdd 0 sg13g2_mux2_1
xmux1 code1 search1 forced1 force vdd 0 sg13g2_mux2_1
xmux2 code2 search2 forced2 force vdd 0 sg13g2_mux2_1
xmux3 code3 search3 forced3 force vdd 0 sg13g2_mux2_1
xmux4 code4 search4 forced4 force vdd 0 sg13g2_mux2_1

vt t_low 0 0
xcore pad vcm vth ibias code0 code1 code2 code3 code4 az cal hyst t_low t_low out vdd 0 core
xload out_load out vdd 0 sg13g2_buf_1
xlogic out search0 search1 search2 search3 search4 az cal hyst done vdd 0 logic release={release}

.control
save xlogic.rst_n done search0 search1 search2 search3 search4
* The step may grow to 5 ns between edges. A 2 ns cap gave the same codes and
* errors at 1.2 times the run time, with calibration times 0.4 ns shorter, and a
* 0.2 ns cap the same codes and errors at five times that.
* pzcal holds the code from done until reset, so the run stops 100 ns after done
* rises. delete drops the saves as well, so the AC run saves every node.
stop when v(done) > 0.9
tran 0.2n 24u 0 5n
let last_time = time[length(time) - 1]
if last_time < 24u
  delete all
  let until = last_time + 100n
  stop when time > $&until
  resume
end
delete all
let last = length(time) - 1
let found = (v(search4)[last] gt 0.6) * 16 + (v(search3)[last] gt 0.6) * 8 + (v(search2)[last] gt 0.6) * 4 + (v(search1)[last] gt 0.6) * 2 + (v(search0)[last] gt 0.6)
let done_time = -1
let released = -1
meas tran done_time when v(done)=0.9 rise=1
meas tran released when v(xlogic.rst_n)=0.6 rise=1
let finished = 0
if done_time > 0 and released > 0
  let finished = 1
  let cal_time_us = (done_time - released) * 1e6
  echo "code = $&found"
  echo "cal_time_us = $&cal_time_us"
end

* the pad pole and the zero at the found code, on the same circuit
alterparam force=1
alterparam forced_code=$&found
reset
alter ipad acmag=1n
ac dec 40 1 100meg
let transfer = db(v(xcore.x) / v(pad))
let pad_db = vdb(pad)
meas ac transfer_low find transfer at=1
meas ac pad_low find pad_db at=1
let transfer_target = transfer_low + 3.0103
let pad_target = pad_low - 3.0103
let zero_f = -1
let pad_f = -1
meas ac zero_f when transfer=transfer_target rise=1
meas ac pad_f when pad_db=pad_target fall=1
if tran1.finished > 0 and zero_f > 0 and pad_f > 0
  let tau_z = 1 / (2 * pi * zero_f)
  let tau_r = 1 / (2 * pi * pad_f)
  let zero_error_signed_pct = 100 * (tau_r - tau_z) / tau_r
  let zero_error_pct = abs(zero_error_signed_pct)
  echo "zero_error_signed_pct = $&zero_error_signed_pct"
  echo "zero_error_pct = $&zero_error_pct"
end
.endc
.end
