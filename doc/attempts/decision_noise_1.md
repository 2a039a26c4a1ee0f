# Decision noise, attempt 1: RC filter on the amplifier's tail gate

Made on the amplifier before its input pair moved into an n-well on VDD (tree of commit
3346d28), schematic at tt. A 52 kOhm rppd from IB to a new tail gate node and a 2.85 pF
cap_cmim from that node to VDD filter the noise of the 10 uA bias diode and of the bench
mirror before the 44 times copy into the tail.

| Run | noise_3sigma_mv_est |
|---|---|
| amplifier as drawn then | 0.98 mV |
| with the filter | 0.75 mV |

The run was the `.noise` part of `benches/decision.sp` on a copy of the schematic, outside CI.
The row asks for at most 0.3 mV, so the filter alone does not meet it, and it was not built.
