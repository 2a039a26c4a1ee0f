* core in the counting state, with its SPAD and its load
vdd vdd 0 {vdd}
xreferences vcm vth ibias 0 references

* Counting state: CAL low and hysteresis on, after a 50 ns auto-zero that gives the
* comparator's hold nodes their DC level
vlow low 0 0
vhigh high 0 {vdd}
vaz az 0 pwl(0 {vdd} 50n {vdd} 51n 0)
vcode0 code0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrigger trigger 0 pwl(0 0 100n 0 101n 1 103n 1 104n 0)
xspad pad trigger 0 spad va={60 + excess}
xcore pad vcm vth ibias code0 code1 code2 code3 code4 az low high low low out vdd 0 core
xload out_load out vdd 0 sg13g2_buf_1
