model core residue: OUTA after one avalanche at a code away from the trimmed one
.param code=16
.param excess=2

.control
save pad out trigger xcore.outa
* The step may grow to 0.25 ns, as in benches/threshold.sp (doc/step_caps.md).
tran 0.1n 600n 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata residue.dat v(trigger) v(pad) v(xcore.outa) v(out)
.endc
.end
