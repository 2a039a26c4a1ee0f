# Time-step caps of the transient benches

ngspice's transient step is capped by the fourth argument of `tran`; without it the cap
is the output step. The caps below were chosen by running each bench at one corner with
the cap changed and nothing else, on the tree of commit ec335fc, and comparing the
figures with a finer cap. All runs are schematic comparator, pzc and amp extracted, with
`signoff sim signoff/quench.toml BENCH --corner C` (`--samples 4` for decision and
threshold); the timings of single
draws were taken with the draw's own `run.sp`, one thread, on a machine running nothing
else of this project (the two threshold runs side by side, the decision runs one after the
other).

## decision (ff_hot, the nominal run and draws 1 to 4), offset in uV

| cap | nominal | 1 | 2 | 3 | 4 | largest move from 0.5 ns |
|---|---|---|---|---|---|---|
| 0.5 ns | -186.9 | -366.6 | -120.9 | -153.6 | -20.9 | reference |
| 1 ns (before) | -191.6 | -368.6 | -117.4 | -155.3 | -7.1 | 13.8 |
| 2 ns (now) | -190.8 | -370.3 | -124.1 | -158.0 | -23.9 | 4.5 |
| 5 ns | -185.7 | -365.5 | -111.3 | -168.2 | -19.9 | 14.7 |

The search ends on a bracket of 19.5 uV, so moves of a few uV are within its own
resolution. Draw 1 alone took 64.8 s (48,843 Newton iterations) with the 1 ns cap and
56.6 s (39,416) with the 2 ns cap. The yield bench's 20 draws run the same deck, with the search
ended at 78.2 uV (`tools/model_bench.py`).

## threshold (ss_cold, draws 1 to 4), threshold in mV

| cap | 1 | 2 | 3 | 4 | largest move from 0.1 ns |
|---|---|---|---|---|---|
| 0.1 ns (before, the output step) | 104.53 | 110.77 | 106.87 | 110.75 | reference |
| 0.25 ns (now) | 104.64 | 111.09 | 106.77 | 111.08 | 0.33 |
| 0.5 ns | 104.29 | 108.35 | 106.31 | 109.31 | 2.41 |

The search ends on a bracket of 1.07 mV of excess bias. Draw 2 alone took 71.6 s with
the 0.1 ns cap and 42.1 s with the 0.25 ns cap.

## model (ss_cold): amplifier, core transient and residue decks

The same 0.25 ns cap on `model/amplifier.sp`, `model/core_transient.sp` and
`model/core_residue.sp` (before: the 0.1 ns output step), the model bench run twice side
by side; the cap was kept on the first two:

| figure | 0.1 ns | 0.25 ns |
|---|---|---|
| threshold at OUTA, mV | 15.023 | 14.950 |
| threshold at the pad, mV | 247.95 | 247.78 |
| decay tau, transistor, ns | 32.369 | 32.362 |
| comparator delay, ns | 2.191 | 2.169 |
| hysteresis, mV | 1.892 | 1.894 |
| slew, V/ns | 0.6255 | 0.6258 |
| residue at code 0, transistor, mV | 1.1787 | 1.1684 |
| residue at code 12, transistor, mV | -2.2721 | -2.2828 |
| counting at 1 Mcps (worst RQ CD), % | 82.64 | 82.76 |
| counting at 2 Mcps (worst RQ CD), % | 67.58 | 67.90 |
| model agreement (tau error), % | 2.21 | 2.18 |
| residue agreement, % | 1.34 | 2.10 |
| found codes at RQ CD 0.7, 1.0, 1.3 | 0, 4, 7 | 0, 4, 7 |
| bench time | 3 min 17 s | 2 min 24 s |

The 10 uV moves of the residues are under 1 % of them, but at tt the same cap moved them
by 29 uV (1.4 %; residue agreement 2.84 % against 4.42 %, model bench at tt run once with
each), so `model/core_residue.sp` was set back to the output step. Its two runs share the
second ngspice slot with the amplifier while the core transient runs, and add nothing to
the bench's time.

## Not changed

- `benches/calibrate.sp` keeps its 5 ns cap, chosen earlier (its comment gives the runs).
- `benches/frontend.sp` keeps its 1 ns cap, chosen earlier against a 0.2 ns cap (its
  comment gives the comparison); no coarser cap was tried.
- The other benches are AC, noise or short transients.
