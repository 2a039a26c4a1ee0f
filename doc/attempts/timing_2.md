# Timing margin, attempt 2: VTH side neutralised only

As attempt 1, but only the capacitor from D1 to VTH (175 fF), so that OUTA keeps the pair's
Miller load and D2 keeps its own load.

| Run | delay_ns | OUTA crossing VTH | crossing to OUT | trimmed code |
|---|---|---|---|---|
| VTH side only | 5.58 ns | 3.13 ns | 2.45 ns | 3 |

The run was `signoff sim signoff/quench.toml frontend --corner ss_cold` on a copy of the
working tree, outside CI. It misses the 4.8 ns aim by as much as the design without
neutralisation.
