# Threshold margin, attempt 3: a 1 mA first stage with loads of four times the area

A larger tail raises the pair's gm, so that every offset behind the pair (loads, second stage)
is divided by more, and the faster stage was meant to buy back the time that attempt 1 lost.
The change to `ip/comp.spice`, simulated on the tree of commit a9d8d07:

```
-xmtail S IB VDD VDD sg13_lv_pmos w=8u l=1u m=70
+xmtail S IB VDD VDD sg13_lv_pmos w=8u l=1u m=100
-xm3 D1 CM VSS VSS sg13_lv_nmos w=84u l=1u ng=14
-xm4 D2 CM VSS VSS sg13_lv_nmos w=84u l=1u ng=14
+xm3 D1 CM VSS VSS sg13_lv_nmos w=200u l=1.68u ng=20
+xm4 D2 CM VSS VSS sg13_lv_nmos w=200u l=1.68u ng=20
```

| Run | ss_cold, 3 sigma | ff_hot, 3 sigma | timing at ss_cold | az_range at ss_cold | headroom at ss_cold |
|---|---|---|---|---|---|
| before (clean-clone CI run of commit a9d8d07) | 88.8 to 128.0 mV | 68.3 to 120.6 mV | 5.78 ns | 0.43 mV | 52.1 mV |
| 1 mA tail, loads of four times the area | 88.6 to 127.7 mV | 68.1 to 121.1 mV | 5.70 ns | 12.4 mV (missed) | 74.6 mV |

The runs were `signoff sim signoff/quench.toml threshold --corner ss_cold -j 2`, the same at
ff_hot (20 samples, the project's seed), and `frontend az_range headroom --corner ss_cold`,
pzc and amp extracted, outside CI. The threshold bounds did not move beyond their sampling
error, the delay fell by 0.08 ns and the 200 ns pair's second peak at ss_cold rose from 1.49 to
2.43 mV over VTH, but the 180 uA auxiliary tail no longer covers VTH 5 mV off its level against
the larger first stage (D1 - D2 left at 12.4 mV). Not kept.

What the three attempts show: the threshold spread follows the comparator's loads only weakly
(13 to 16 % less sigma for four times their area, at a cost in delay the timing row cannot
spare; nothing beyond the sampling error for twice) and not its tail, so the 72 to 128 mV aim
needs the parts that the comparator does not set:
the amplifier's replica drift, about half the spread of the means over the corners (the
amplifier's replica that tracks its follower, in the drawn amp_ota), and the
offset of the amplifier itself, 0.53 mV at OUTA.
