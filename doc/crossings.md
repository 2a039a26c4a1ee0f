# Runs at the crossings of the ranges

The three sign-off corners pair slow transistors with low supply, cold and worst-case passives, and fast transistors with high supply, heat and best-case passives. The shortest benches were also run once, outside CI, where the ranges cross: typical transistors with either set of passives, slow and fast transistors with the opposite passives, and fast transistors hot at 1.08 V. The corners are those of `signoff/quench.toml` with these five added, and each run is `signoff sim build/cross.toml BENCH --corner CORNER --samples 0`, with pzc, amp_ota and amp_feedback extracted and the other blocks on the schematic, nominal devices.

| Corner | Transistors, supply, temperature, passives |
|---|---|
| tt_wcs | tt, 1.2 V, 27 C, wcs |
| tt_bcs | tt, 1.2 V, 27 C, bcs |
| ss_cold_bcs | ss, 1.08 V, -20 C, bcs |
| ff_hot_wcs | ff, 1.32 V, 85 C, wcs |
| ff_hot_low | ff, 1.08 V, 85 C, bcs |

| Figure | Limit | tt_wcs | tt_bcs | ss_cold_bcs | ff_hot_wcs | ff_hot_low |
|---|---|---|---|---|---|---|
| fast pole at codes 0 and 31 (ns) | 20 to 35 | 31.7, 31.8 | 21.7, 21.8 | 21.6, 21.7 | 32.0, 32.1 | 22.0, 22.1 |
| zero ratio at code 0 | at most 0.70 | 0.566 | 0.300 | 0.331 | 0.498 | 0.265 |
| zero ratio at code 31 | at least 1.30 | 3.12 | 1.66 | 1.84 | 2.75 | 1.47 |
| attenuation at code 16 | 10 to 14 | 11.85 | 11.89 | 11.91 | 11.86 | 11.96 |
| amplifier and auto-zero phase margins (deg) | at least 45 | 71.5, 62.0 | 56.7, 61.2 | 58.3, 65.3 | 69.1, 63.0 | 53.2, 64.4 |
| threshold at the pad, code 16 (mV) | 65 to 135 | 105.9 | 103.9 | 111.2 | 98.4 | 100.7 |
| decision offset (mV) | within 1.2 | 0.05 | 0.01 | 0.01 | 0.05 | 0.07 |
| decision noise, 3 sigma, estimate (mV) | at most 0.3 | 0.92 | 0.96 | 0.85 | 1.08 | 1.14 |
| comparator headroom (mV) | at least 50 | 90 | 72 | 53 | 71 | 48 (missed) |

The frontend bench ran once at ff_hot_low, calibration from reset and then the burst: 0 miscounted avalanches, both 200 ns pairs and both 100 ns pairs counted, test-charge pairs 0.19 % (200 ns) and 0.48 % (100 ns) apart, and a worst delay of 4.05 ns (final code 18).

Every figure above comes from runs of commit e35b077 (`signoff sim build/cross.toml network stability threshold decision headroom --corner ... --samples 0`, and `frontend` at ff_hot_low), with the amplifier's pair in its VDD well, CP of four 2.44 pF units and VTH 13.1 mV above VCM. The SPAD model's start for the operating point came after these runs; it changes only how an operating point is found.

The comparator's headroom misses at ff_hot_low: while counting, its pair device on OUTA (xm1) keeps 48 mV over its vdsat. With VTH at its former 11.3 mV above VCM the same circuit keeps 53.9 mV there (one `headroom` run at ff_hot_low), so the cause is the higher VTH, which unbalances the first stage further at rest and takes vds from the side of the pair that conducts more. This stands on the pending list (`crossings`), because the sign-off corners do not show it. Every other row that the sign-off corners meet is met at the crossings too. The decision noise misses at every crossing as it does at the sign-off corners, and it stands on the pending list.

An earlier run at the crossings found the comparator short of headroom at ff_hot_wcs (-1 mV, the auto-zero pair) and ff_hot_low (32 mV, the counting pair), which the wider loads, the auto-zero pair's body on VDD and the wider second stage mended (`doc/failures.md`).

## The comparator with its decision filter

The comparator changed after these runs: its input pair is neutralised, VTH's 5 pF returns to
VCM, the auxiliary tail carries 180 uA, a 10 pF decision filter sits across D1 and D2 while CAL
is high, hysteresis is held off while the auxiliary pair is steered in, and VTH sits 13.6 mV
above VCM. Its own benches were run again at the crossings on commit a9d8d07
(`signoff sim build/cross.toml headroom az_range stability --corner ... --samples 0`, where
`build/cross.toml` is `signoff/quench.toml` with the five corners above added; pzc and amp
extracted, comparator schematic with its wire estimates, nominal devices).

| Figure | Limit | tt_wcs | tt_bcs | ss_cold_bcs | ff_hot_wcs | ff_hot_low |
|---|---|---|---|---|---|---|
| amplifier and auto-zero phase margins (deg) | at least 45 | 71.9, 72.7 | 57.0, 71.6 | 58.6, 71.4 | 69.4, 74.7 | 53.5, 75.1 |
| comparator headroom (mV) | at least 50 | 89.2 | 73.8 | 52.0 | 69.3 | 47.8 (missed) |
| auto-zero null, VTH 5 mV either way (mV) | at most 1 | 0.45 | 0.53 | 0.90 | 1.16 (missed) | 0.46 |

At ff_hot_low the pair device on OUTA (xm1) keeps 47.8 mV while counting, as before. At
ff_hot_wcs the auto-zero loop already leaves 0.88 mV between D1 and D2 with VTH at its level:
the wcs rppd lifts the hold reference, so the auto-zero stage's output Z sits further from its
mirror diode and its own offset grows. Both stand on the pending list (`crossings`). The
threshold, decision and frontend benches were not run at the crossings on this comparator.

