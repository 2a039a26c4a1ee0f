power: core supply current idle in count mode
.include ../ip/core.spice
.include ../ip/amp.spice
.include ../bench/spad.spice
.include ../bench/sources.spice

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
xreferences vcm vth ibias 0 references

* counting state at code 16, SPAD biased and idle
vlow low 0 0
vhigh high 0 {vdd}
vtrigger trigger 0 0
xspad pad trigger 0 spad
* The comparator is auto-zeroed for the first 50 ns, as at power-up, so that its holds start defined.
vaz az 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xcore pad vcm vth ibias low low low low high az low high low low out vdd 0 core
xload out_load out vdd_bench 0 sg13g2_buf_1

.control
save vdd#branch
tran 1n 3u
meas tran supply_current avg i(vdd) from=2u to=3u
let idd_ma = -supply_current * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
