network: fast pole, zero and pad pole of the compensation network at one code
.include ../ip/amp.spice
.include ../bench/spad.spice
.param code=16

vdd vdd 0 {vdd}
vcm_source vcm_source 0 0.15

* code through kit buffers
vb0 b0_in 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vb1 b1_in 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2_in 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3_in 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4_in 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
xbuf0 b0 b0_in vdd 0 sg13g2_buf_1
xbuf1 b1 b1_in vdd 0 sg13g2_buf_1
xbuf2 b2 b2_in vdd 0 sg13g2_buf_1
xbuf3 b3 b3_in vdd 0 sg13g2_buf_1
xbuf4 b4 b4_in vdd 0 sg13g2_buf_1

* fast pole: pad held, current into X
rcm_pole vcm_source vcm_pole 50
vpad_pole pad_pole 0 0
xpzc_pole pad_pole x_pole vcm_pole b0 b1 b2 b3 b4 vdd 0 pzc
xamp_pole x_pole outa_pole vcm_pole ib_pole vdd 0 amp
iamp_pole ib_pole 0 10u
ix_pole 0 x_pole dc 0 ac 1u

* zero: pad driven, X held at VCM, current into X
rcm_zero vcm_source vcm_zero 50
vpad_zero pad_zero 0 dc 0 ac 1m
xpzc_zero pad_zero x_zero vcm_zero b0 b1 b2 b3 b4 vdd 0 pzc
vhold x_zero vcm_zero 0

* pad pole and DC division: nominal SPAD, network, injector and amplifier on the pad
rcm_spad vcm_source vcm_spad 50
xspad pad_spad trigger_low 0 spad
vtrigger trigger_low 0 0
xpzc_spad pad_spad x_spad vcm_spad b0 b1 b2 b3 b4 vdd 0 pzc
xinj pad_spad t_low t_low vdd 0 inj
vt t_low 0 0
xamp_spad x_spad outa_spad vcm_spad ib_spad vdd 0 amp
iamp_spad ib_spad 0 10u
ipad 0 pad_spad dc 0 ac 1n

* division: pad driven by a voltage, X free
rcm_div vcm_source vcm_div 50
vpad_div pad_div 0 dc 0 ac 1m
xpzc_div pad_div x_div vcm_div b0 b1 b2 b3 b4 vdd 0 pzc
xamp_div x_div outa_div vcm_div ib_div vdd 0 amp
iamp_div ib_div 0 10u

.control
ac dec 50 1 1g
* |X/PAD| for the datasheet's curves
set wr_singlescale
set wr_vecnames
let transfer = vm(x_div) / 1m
wrdata network.dat transfer
let pole_db = vdb(x_pole)
let zero_db = db(vhold#branch)
let pad_db = vdb(pad_spad)
meas ac pole_low find pole_db at=1k
meas ac zero_low find zero_db at=10
meas ac pad_low find pad_db at=10
meas ac division_ac find vm(x_div) at=1
let pole_target = pole_low - 3.0103
let zero_target = zero_low + 3.0103
let pad_target = pad_low - 3.0103
meas ac pole_f when pole_db=pole_target fall=1
meas ac zero_f when zero_db=zero_target rise=1
meas ac pad_f when pad_db=pad_target fall=1
if pole_f > 0 and zero_f > 0 and pad_f > 0 and division_ac > 0
  let division = division_ac / 1m
  let tau_p = 1 / (2 * pi * pole_f)
  let tau_z = 1 / (2 * pi * zero_f)
  let tau_r = 1 / (2 * pi * pad_f)
  let tau_p_ns = tau_p * 1e9
  let tau_z_us = tau_z * 1e6
  let tau_r_us = tau_r * 1e6
  let zero_ratio = tau_z / tau_r
  let attenuation = tau_p / (division * tau_z)
  print tau_p_ns tau_z_us tau_r_us zero_ratio attenuation
end
.endc
.end
