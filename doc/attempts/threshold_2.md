# Threshold margin, attempt 2: comparator loads of twice the area

A middle way between the present loads and attempt 1: xm3 and xm4 at twice the gate area, same
W/L. The change to `ip/comp.spice`, simulated on the tree of commit a9d8d07:

```
-xm3 D1 CM VSS VSS sg13_lv_nmos w=84u l=1u ng=14
-xm4 D2 CM VSS VSS sg13_lv_nmos w=84u l=1u ng=14
+xm3 D1 CM VSS VSS sg13_lv_nmos w=119u l=1.41u ng=14
+xm4 D2 CM VSS VSS sg13_lv_nmos w=119u l=1.41u ng=14
```

| Run | ss_cold, 3 sigma | ss_cold sigma | ff_hot, 3 sigma | ff_hot sigma |
|---|---|---|---|---|
| before (clean-clone CI run of commit a9d8d07) | 88.8 to 128.0 mV | 6.5 mV | 68.3 to 120.6 mV | 8.7 mV |
| loads of twice the area | 89.4 to 127.9 mV | 6.42 mV | 69.3 to 120.5 mV | 8.53 mV |

The runs were `signoff sim signoff/quench.toml threshold --corner ss_cold -j 2` and
`--corner ff_hot`, 20 samples on the project's seed, pzc and amp extracted, outside CI. The
bounds moved by 1 mV at most, less than the 4 to 5 mV sampling error of a 20-sample bound, and
ff_hot's lower bound stays under 72 mV. Twice the area buys nothing measurable;
the rest of the comparator's offset while counting (the pair, the second stage divided by the
counting gain of 7 to 10) and the amplifier's 0.53 mV at OUTA remain. Not kept.
