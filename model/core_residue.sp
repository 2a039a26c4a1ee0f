model core residue: OUTA after one avalanche at a code away from the trimmed one
.param code=16
.param excess=2

.control
save pad out trigger xcore.outa
tran 0.1n 600n
set wr_singlescale
set wr_vecnames
wrdata residue.dat v(trigger) v(pad) v(xcore.outa) v(out)
.endc
.end
