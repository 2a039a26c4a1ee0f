# Timing margin, attempt 3: larger VTH decoupling instead of neutralisation

No neutralisation, and 15 pF (a 100 um square cap_cmim) from VTH to VCM in place of 5 pF, to
cut the kick on VTH by three.

| Run | delay_ns | OUTA crossing VTH | crossing to OUT | trimmed code |
|---|---|---|---|---|
| 15 pF on VTH | 5.58 ns | 3.44 ns | 2.14 ns | 3 |

The run was `signoff sim signoff/quench.toml frontend --corner ss_cold` on a copy of the
working tree, outside CI. The three attempts show that the kick on VTH is worth about 0.1 ns
and not the 1.2 ns that it lasts: with it gone, OUTA still rises slowly through the threshold at
ss_cold. There the trimmed code is 3 or 4, where the edge is attenuated about 26 times rather
than 12, so the worst avalanche reaches only a few mV past VTH in the first 5 ns. The aim needs
more signal at the threshold at the low codes, which is the threshold that follows the code,
not built yet.
