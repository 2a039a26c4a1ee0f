decision search of benches/decision.sp on a stub comparator

* OUTA's residue at the sample is the step plus a fixed tail, and the decision is high
* exactly where the step passes flip (sense 1) or falls short of it (sense -1).
.param flip=0.4m tail=-0.3m sense=1
vdd vdd 0 1.2
vstepsize stepsize 0 dc 0
binp inp 0 v = 0.15 + (time > 600n) * (v(stepsize) + {tail})
bout out 0 v = {sense} * (v(stepsize) - {flip}) > 0 ? 1.2 : 0

.control
set tstop = 1255n
set tlast = 1254n
* SEARCH
.endc
.end
