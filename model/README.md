# quench real-number model

`quench.sv` models the path from the sense pad to OUT in SystemVerilog reals, stepped every 0.5 ns with exact exponential updates. Each block is its equation from the architecture, and every number in it comes from transistor simulations that the model bench makes at the same corner just before it runs the model.

## Blocks

The pad rests at `pad_rest_v` (a few mV, set by RQ against RZ + RP) and recharges toward it with the loaded pad pole `tau_r`. An arrival starts an avalanche that charges the pad toward the 2 V excess bias with the time constant `tau_rise` (RD times the loaded pad capacitance) and stops once the pad is 0.1 V short of it, where the avalanche current falls to the 100 uA hold current. So an arrival on a pad that has not recovered gives a smaller step, and an arrival during an avalanche is lost.

The network is `X/PAD = K (1 + s tau_z)/(1 + s tau_p)`, which we split into a direct part `K tau_z/tau_p` and a part lagging through `tau_p`. `tau_p`, `tau_z` and `K` are held per code, so the zero follows CODE when the calibration logic drives it.

The amplifier is its closed-loop gain and one pole, followed by a slew limit and a clip at both ends. The comparator trips when OUTA rises above VCM plus `threshold_v` and, with HYST high, falls only below the threshold minus the hysteresis. With CAL high it compares OUTA against the OUTA level it stored while AZ was high plus a decision offset and a decision noise, with no hysteresis. A testbench draws the offset once per chip and the noise once per decision, from the two sigmas of the parameter file. OUT follows the decision after a fixed delay.

The real comparator trips on VTH at OUTA, and VTH does not depend on the code, so the model holds one OUTA threshold at every code. The pad step that reaches it does change with the code, because the network's fast path `K tau_z/tau_p` scales with the zero. At ss_cold, for example, it is 0.025 at code 0 against 0.040 at code 4, so an avalanche at code 0 must be about 1.6 times as large to count.

## Parameters

The bench reads these from its three decks and writes them to `model_parameters.txt` in the run folder.

| Parameter | Source |
|---|---|
| `tau_p_ns`, `tau_z_ns`, `division` per code | AC of `pzc` with its loads, every code (`network_sweep.sp`) |
| `tau_r_ns` | AC of the nominal SPAD with the network on the pad, at the trimmed code (`network_sweep.sp`) |
| `gain` | closed-loop AC of `amp` loaded by `comp` (`amplifier.sp`) |
| `tau_amp_ns` | 10 to 90 % rise of a 20 mV input step on the same amplifier, divided by ln 9 |
| `slew_v_per_ns`, `clip_high_v`, `clip_low_v` | large input steps on the same amplifier |
| `hysteresis_v` | rising and falling trips of `comp` on a slow triangle (`amplifier.sp`) |
| `pad_rest_v`, `tau_rise_ns` | one avalanche on the core at the trimmed code (`core_transient.sp`) |
| `delay_ns` | same run, from OUTA crossing the rising trip to OUT at half the supply |
| `threshold_v` | bisection of the avalanche size on the core at the trimmed code (`core_transient.sp`), OUTA peak over its rest |
| `offset_sigma_v`, `noise_sigma_v` | rms of `offset_mv` and of `noise_mv_est` over 20 mismatch draws of the decision bench (`benches/decision.sp`, seeds 1 to 20, its search ended at 78.2 uV rather than 19.5 uV), in the `yield` bench only |

Every parameter must be given exactly once. An unknown name, a repeated one or a missing one stops the model with an error, so no figure falls back to a default. The mismatch draws run on the kit's mismatch sections of the corner's models, with their own seeds.

We take the amplifier pole from a step rather than from the AC bandwidth. The load comparator must sit in auto-zero for its operating point to converge at ss_cold, and in that state it loads OUTA enough to halve the bandwidth, while during counting it is out of auto-zero.

The compensating code is the one whose `tau_z` lies nearest `tau_r`. The threshold search on the core bisects the avalanche size in 8 steps and keeps the last run that counted and the last that did not. `threshold_v` is the middle of their OUTA peaks over the OUTA level before the avalanche, and the pad threshold (`threshold_pad_mv`, the middle of their pad steps) is printed for comparison. We take the OUTA figure rather than carry the pad threshold through the model at each code, which would move the comparator's threshold with the code (at ss_cold from 9.7 mV at code 0 to 19.5 mV at code 7, against 15.2 mV measured).

The `model` and `logic` benches give the model no decision offset or noise (both sigmas 0), since their testbenches either count with CAL low or check the search without them.

## Testbenches

`quench_tb.sv` runs at the code it is given, optionally writes out one isolated avalanche, and then counts 5000 Poisson arrivals at 1 Mcps and 5000 at 2 Mcps from a fixed-seed generator (or, with `+sweep`, 2000 at each of 0.1, 0.2, 0.5, 1, 2, 3 and 5 Mcps). `+tau_r=` sets the pad pole for RQ CD away from nominal.

`yield_tb.sv` closes `rtl/pzcal.sv` around the model with a free-running avalanche every 3 us. It first runs one calibration without offset or noise at RQ CD 0.7, 1.0 and 1.3 and prints the code found. Then it runs 1000 trials at each RQ CD, each with its own offset draw, its own noise draw for every decision and its own reset phase over the 3 us period, from a fixed seed. A trial passes if its trimmed zero lies within 35 % of the pad pole and `done` rises within 20 us of reset release. It prints the sigmas it read (`sigmas`) and the rms of the offsets it drew (`offset_rms_mv`), and the bench fails if the sigmas differ from the ones it wrote. With `+trials=0` it stops after the codes found, which is how the `model` bench gets its counting codes.

`calibration_tb.sv` closes `rtl/pzcal.sv` around the model without offset or noise: avalanches come every 3 us, and reset is released at each of the 30 phases 100 ns apart over that period, once with `tau_r` for RQ CD 0.7 and once for 1.3 (both from the network AC). Each case must meet the limits below.

| Check | Limit |
|---|---|
| trimmed zero against the pad pole | within 35 % |
| reset release to `done` | 20 us |
| cmp sample after the comparator edge | 400 to 500 ns |

The decision at the clock edge where `cal` falls uses the `cmp` sample taken two clock edges earlier, because of the two-flop synchroniser, and the bench checks that sample time. While `cal` is high, the `cmp` that pzcal sees is the model's OUT only from 400 to 500 ns after the edge that started the decision, and its inverse otherwise, so a logic that samples at another time ends at a wrong code. The bench also fails on an unknown output on any clock after reset.

The compensated recovery time constant is the decay of OUTA from 80 % to 20 % of its peak after an isolated avalanche at the compensating code, fitted on a log scale. The residue is OUTA 400 ns after the trigger, over its level before, at 8 codes either side of the compensating code (`core_residue.sp` for the transistors). We fit and measure the transistor OUTA and the model OUTA with the same code (`tools/model_fit.py`).

## Running

Three benches of `signoff/quench.toml` run `tools/model_bench.py` from the project root through the sign-off tool, once per corner:

| Bench | Command | Block runs | Model runs |
|---|---|---|---|
| `model` | `model_bench.py` | network, amplifier, core transient, 2 residue codes | codes found, counting, rate sweep, decay, residues |
| `yield` | `model_bench.py --yield` | network, amplifier, core transient, 20 decision draws | 1000 yield trials at each RQ CD |
| `logic` | `... && model_bench.py --logic` | network, amplifier, core transient | calibration testbench (Icarus), tt only |

```
signoff sim signoff/quench.toml model --corner ss_cold -j 2
```

They need ngspice, Verilator (counting and yield) and Icarus (calibration testbench). The `model` and `logic` benches run three ngspice processes at once and the `yield` bench four, beside the build of their testbenches, and the `model` bench runs its model runs two at a time. Beside one or two other bench runs, `model` took 2.4 minutes at ss_cold (the tree of commit 9ff3f20 with the residue deck capped, `doc/step_caps.md`) and 2.3 minutes at tt (commit 1d1e031), and `yield` 6.5 minutes at tt (commit 1d1e031), and `logic` took 2.6 minutes alone on commit bc5e74e. `yield` took 4.4 minutes alone at tt on commit 9ff0366, its 20 draws searched to 78.2 uV. In the clean-clone CI run of commit 9ff0366, on 8 cores beside the other benches, `model` took 4.6 to 4.8 minutes per corner, `logic` 5.4 and `yield` 9.1 to 9.5, most of it in its 20 decision draws.

The `model` bench prints:

| Figure | Meaning |
|---|---|
| `count_1m_pct`, `count_2m_pct` | output pulses over arrivals at 1 and 2 Mcps, the lowest of the three RQ CD, each at its found code |
| `count_1m_worst_rqcd`, `count_2m_worst_rqcd` | the RQ CD of that lowest share |
| `count_1m_rqcd_0p7_pct` and so on | the share at each RQ CD |
| `found_code_rqcd_0p7`, `_1p0`, `_1p3` | codes that the logic finds without offset or noise |
| `tau_error_pct` | model against transistor recovery time constant |
| `tau_model_ns`, `tau_transistor_ns` | the two time constants |
| `residue_error_pct`, `residue_worst_code` | model against transistor residue, the larger of the two codes, and that code |
| `residue_code_N_transistor_mv`, `residue_code_N_model_mv` | the residues |
| `code`, `threshold_pad_mv`, `threshold_outa_mv` | compensating code and count threshold at the pad and at OUTA |

The rate sweep is in `model.log` of the run folder, one `count RATE ARRIVALS PULSES` line per rate.

The `yield` bench prints:

| Figure | Meaning |
|---|---|
| `yield_pct` | share of the 3000 trials of `yield_tb.sv` that pass |
| `yield_rqcd_0p7_pct` and so on | the share at each RQ CD |
| `yield_zero_error_worst_pct`, `yield_cal_time_worst_us` | their worst zero error and worst time to `done` |
| `decision_draws`, `offset_sigma_mv`, `noise_sigma_mv` | the number of decision draws and the sigmas given to the model |
| `offset_drawn_rms_mv` | rms of the 3000 offsets that the trials drew |
| `found_code_rqcd_0p7`, `_1p0`, `_1p3` | as in `model` |
| `code`, `threshold_pad_mv`, `threshold_outa_mv`, `tau_transistor_ns` | as in `model` |

With `--logic` the command runs only the calibration testbench after the block runs and prints `failures`, `zero_error_worst_pct` and `cal_time_worst_us`. The `logic` bench uses it at tt for the logic bench row.

A block simulation that fails or prints a garbled figure stops the bench with a non-zero exit, and the figures that depend on it are not printed.
