# Runs at the crossings of the ranges

The three sign-off corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat. The shortest benches were also run once, outside CI, where the ranges cross. Each run below is `signoff sim signoff/quench.toml BENCH --corner CORNER --at vdd=V` on the schematic, nominal devices.

| Bench | Corner and supply | Figure | Limit | Result |
|---|---|---|---|---|
| stability | ff_hot at 1.08 V | worse phase margin of the two loops | at least 45 deg | 56.5 deg |
| stability | ss_cold at 1.32 V | worse phase margin of the two loops | at least 45 deg | 61.3 deg |
| network | ff_hot at 1.08 V | fast pole at codes 0 and 31 | 20 to 35 ns | 20.7 to 23.3 ns |
| network | ff_hot at 1.08 V | zero ratio at code 0 and 31 | at most 0.70, at least 1.30 | 0.25, 1.47 |
| threshold | ff_hot at 1.08 V | pad step that counts, code 16 | 65 to 135 mV | 100.8 mV (nominal, no mismatch) |

Passives against transistors (tt transistors with wcs or bcs passives, and the reverse) were not run, and neither was the frontend bench at a crossing.
