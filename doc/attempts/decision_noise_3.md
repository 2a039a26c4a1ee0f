# Decision noise, attempt 3: the tail-gate filter with 2 pF holds

Made on the tree of commit 7638d46, schematic at tt: the filter of attempt 2, and both hold
capacitors of the comparator's auto-zero stage doubled, to cut the kT/C part. The change to
`ip/comp.spice` that was simulated on top of attempt 2:

```
-xca HA VSS cap_cmim w=26u l=26u
-xcb HB VSS cap_cmim w=26u l=26u
+xca HA VSS cap_cmim w=37u l=37u
+xcb HB VSS cap_cmim w=37u l=37u
```

| Run | ktc_mv_est | input_mv | noise_3sigma_mv_est |
|---|---|---|---|
| filter only (attempt 2) | 0.078 | 0.240 | 0.758 mV |
| filter and 2 pF holds | 0.062 | 0.259 | 0.799 mV |

The run was the `.noise` part of `benches/decision.sp` on a copy of the schematics, through
`signoff sim` at tt outside CI. kT/C fell as expected, but the input part rose, so the total is
worse than with the filter alone. The larger holds were not kept.

The column `ktc_mv_est` is the figure's name at the time. It is the amplifier and comparator
noise that auto-zero freezes on the holds, not kT/C (kT/C on the holds is about 9 uV at OUTA),
and the decision bench now prints it as `az_noise_mv_est`.
