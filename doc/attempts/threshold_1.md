# Threshold margin, attempt 1: comparator loads of four times the area

The comparator's NMOS loads xm3 and xm4 were given four times the gate area at the same W/L, so
that their Vt mismatch, which is not auto-zeroed while counting (the auxiliary pair is steered
to VSS then), falls by half. The comparator is on its schematic with its wire estimates, pzc and
amp extracted, VTH 13.6 mV above VCM.

| Run | ss_cold, 3 sigma | ff_hot sigma | timing at ss_cold |
|---|---|---|---|
| before (clean-clone CI run of commit a9d8d07) | 88.8 to 128.0 mV | 8.7 mV | 5.78 ns |
| loads of four times the area | 92.7 to 125.8 mV | 7.6 mV | about 0.3 ns slower |

The runs were `signoff sim signoff/quench.toml threshold --corner ss_cold` and `--corner ff_hot`
(20 samples, the project's seed) and `frontend --corner ss_cold` on a working tree before the
commit a9d8d07, outside CI; only the figures above were kept from them. The sigmas fell by 13 to
16 %, but the larger loads' capacitance on D1 and D2 cost about 0.3 ns at ss_cold, where the
timing row (at most 6 ns) is met by 0.22 ns, so the change was not kept.
