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
| fast pole at codes 0 and 31 (ns) | 20 to 35 | 31.8, 31.9 | 21.5, 21.6 | 21.4, 21.5 | 32.3, 32.3 | 21.8, 21.9 |
| zero ratio at code 0 | at most 0.70 | 0.566 | 0.300 | 0.331 | 0.498 | 0.265 |
| zero ratio at code 31 | at least 1.30 | 3.12 | 1.66 | 1.84 | 2.75 | 1.47 |
| attenuation at code 16 | 10 to 14 | 11.89 | 11.77 | 11.78 | 11.94 | 11.84 |
| amplifier and auto-zero phase margins (deg) | at least 45 | 73.7, 59.7 | 59.4, 58.9 | 60.7, 60.1 | 71.6, 61.6 | 55.9, 62.9 |
| threshold at the pad, code 16 (mV) | 65 to 135 | 107.3 | 103.9 | 113.2 | 97.4 | 100.7 |
| decision offset (mV) | within 1.2 | 0.05 | 0.01 | 0.01 | 0.05 | 0.06 |
| decision noise, 3 sigma, estimate (mV) | at most 0.3 | 0.99 | 0.98 | 0.87 | 1.16 | 1.17 |
| comparator headroom (mV) | at least 50 | 97 | 73 | 55 | 79 | 54 |

The frontend bench ran once at ff_hot_low, calibration from reset and then the burst: 0 miscounted avalanches, both 200 ns pairs and both 100 ns pairs counted, test-charge pairs 0.06 % (200 ns) and 0.78 % (100 ns) apart, and a worst delay of 4.14 ns (final code 18).

The network rows come from runs before the comparator's first stage lost its cascodes, since the `network` bench holds no comparator. The other rows and the frontend run were made again with the comparator of commit 1fab189 and the wider loads, auto-zero pair body and second stage after it. The first run at the crossings found the comparator short of headroom at ff_hot_wcs (-1 mV, the auto-zero pair) and ff_hot_low (32 mV, the counting pair), which those changes mended (`doc/failures.md`).

Every row that the sign-off corners meet is met at the crossings too, with the same margins within a few percent, so no crossing needed a row of its own. The decision noise misses at every crossing as it does at the sign-off corners, and it stands on the pending list. The comparator's headroom is met at every crossing, with 54 mV at ff_hot_low and 55 mV at ss_cold_bcs the least.
