# Decision noise, attempt 2: the tail-gate filter on the present amplifier

Made on the tree of commit 7638d46 (input pair in its VDD well), schematic at tt. The change
to `ip/amp_ota.spice` that was simulated:

```
-xmt tail IB VDD VDD sg13_lv_pmos w=352u l=0.5u ng=44
+xrf IB IBF VSS rppd w=0.5u l=96u
+xcf IBF VDD cap_cmim w=42u l=42u
+xmt tail IBF VDD VDD sg13_lv_pmos w=352u l=0.5u ng=44
```

As a bound, the tail device was also replaced by an ideal noiseless 440 uA source
(`itail VDD tail 440u`), which no design can beat by work on the tail.

| Run | ktc_mv_est | input_mv | noise_3sigma_mv_est |
|---|---|---|---|
| present design | 0.088 | 0.302 | 0.944 mV |
| with the filter | 0.078 | 0.240 | 0.758 mV |
| noiseless tail | 0.077 | 0.231 | 0.730 mV |

Each run was the `.noise` part of `benches/decision.sp` on a copy of the schematics, through
`signoff sim` at tt outside CI. Without any tail noise the pair, the loads and the comparator
still give 0.73 mV, 2.4 times the 0.3 mV of the row. Meeting it needs the noise bandwidth at the
decision cut about six times, which the capacitance switched onto the preamplifier outputs
while CAL is high would do. That is not built.

The column `ktc_mv_est` is the figure's name at the time. It is the amplifier and comparator
noise that auto-zero freezes on the holds, not kT/C (kT/C on the holds is about 9 uV at OUTA),
and the decision bench now prints it as `az_noise_mv_est`.
