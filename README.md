# quench

quench is a photon-counting front end on IHP SG13G2. It takes the sense pad of a passively
quenched SPAD and gives one clean digital pulse per avalanche. The pad recovers with a time
constant near 1 us, yet two avalanches 200 ns apart are resolved, because an on-chip zero
cancels the pad's recovery pole. The zero is a 5-bit capacitor array that the calibration
logic trims at start-up by a successive-approximation search, one decision per avalanche.
The circuits are hand-written SPICE on the kit's sg13_lv devices, for 1.08 to 1.32 V and
-20 to 85 C.

```
 VA 62 V                                        VCM 0.15 V                   VTH
   |                                               |                          |
   RS                                           RP || CP                      |
   |                                               |                          v
   CD   avalanche    PAD --+-- RZ || CZ[4:0] --+-- X --> amp x2 --> OUTA --> comp --> OUT
   |    VB, RD        |    |                              (rppd fb to VCM)   ^  |
  PAD  (bench)       RQ   inj <- T0, T1                               AZ CAL HYST |
                      |                                                      |   v
                     GND        CODE[4:0] <------------ pzcal (SAR, 10 MHz) <-- CMP
                                IBIAS --> bias --> IB to amp and comp
```

## Blocks

| Block | File | Function |
|---|---|---|
| `pzc` | `ip/pzc.spice` | RZ (rhigh) in parallel with C0 (seven units) and a binary array of 31 cap_cmim units from the pad to X, bottom plates steered to X or VSS. Each bit has a twin from its bottom plate to X that stands in for it when off, so the load on X and the fast pole hold over code. RP (rppd) and CP from X to VCM. Drawn. |
| `amp` | `ip/amp.spice` | Gain of 2: `amp_ota` (`ip/amp_ota.spice`), a two-stage Miller OTA with a PMOS pair in its own well, a replica-biased second stage and an NMOS follower on OUT, and `amp_feedback` (`ip/amp_feedback.spice`), the rppd divider to VCM with its lead capacitor. Both leaves are drawn. |
| `comp` | `ip/comp.spice` | PMOS preamplifier with an auxiliary pair on two hold capacitors, a gain resistor switched in while counting and a cross-coupled pair switched in for auto-zero and CAL, an auto-zero gain stage, hysteresis on the falling trip point, 5 pF on VTH, and an inverter chain. |
| `inj` | `ip/inj.spice` | Two 0.25 pF units on the pad, each driven by its own inverter. |
| `bias` | `ip/bias.spice` | NMOS mirror of the 10 uA bench current to the amplifier and comparator. |
| `core` | `ip/core.spice` | The analog top, with kit standard-cell buffers on every digital input. |
| `pzcal` | `rtl/pzcal.sv` | Calibration controller, run in transistor benches through d_cosim and Verilator. |

The bench parts are in `bench/`: the SPAD model with its avalanche trigger and 100 uA hold
current, RQ and the kit's bond pad (`spad.spice`), the references with their source
impedances (`sources.spice`), and the logic with its clock and reset (`logic.spice`).

## Results

The figures below come from one sign-off run, `signoff run signoff/quench.toml` at commit
86f6317 on 2026-12-23, in the working tree, read from its `report.json`. pzc, amp_ota and
amp_feedback are simulated from their extracted layouts (Magic, capacitance only) in every bench,
and the comparator, injector, bias and standard cells from their schematics. The worst corner is
given, with mismatch where the row asks for it. The clean-clone CI run of commit 777dd7a
(`.ci/run` with an empty HOME, 24.6 min on 8 cores), which adds only faster searches and
earlier stops in the threshold, decision, calibrate and model benches, gave every figure of
this table again, exactly.

| Row | Limit | Result | Source |
|---|---|---|---|
| Function, typical and every corner | 0 miscounted avalanches | 0 at tt, ss_cold and ff_hot | extracted pzc and amp, `frontend` |
| Pairs, avalanches 200 ns apart | 2 pulses | 2 at every corner | extracted pzc and amp, `frontend` |
| Pairs, test charges 200 ns apart | under 5 % | 0.44 % (ff_hot) | extracted pzc and amp, `frontend` |
| Stretch: pairs at 100 ns | 2 pulses, under 5 % | 1 pulse at ss_cold (missed), 2.4 % (ss_cold) | extracted pzc and amp, `frontend` |
| Timing, avalanche to output edge | under 6 ns | 5.81 ns (ss_cold), 4.47 ns (tt), 3.90 ns (ff_hot) | extracted pzc and amp, `frontend` |
| Calibration, RQ CD 0.7 and 1.3, 5 samples | zero within 35 % | 12.1 % worst (ss_cold, RQ CD 0.7) | extracted pzc and amp with mismatch, `calibrate` |
| Calibration time | under 20 us | 17.1 us worst | extracted pzc and amp with mismatch, `calibrate` |
| Calibration, reset 0.1, 0.45, 0.48 us after an avalanche | 35 %, 20 us | 1.3 %, 18.6 us (tt) | extracted pzc and amp, `calibrate` |
| Decision, 20 samples | within 1.2 mV, 3 sigma | -0.29 to +0.34 mV (ff_hot) | extracted pzc and amp with mismatch, `decision` |
| Threshold at mid code, 20 samples | 65 to 135 mV, 3 sigma | 78.4 to 128.7 mV (tt), 90.5 to 134.6 mV (ss_cold); 61.3 to 120.5 mV at ff_hot, missed and listed | extracted pzc and amp with mismatch, `threshold` |
| Power at 1.2 V, 27 C, tt | under 3.5 mA | 2.32 mA | extracted pzc and amp, `power` |
| Fast pole at codes 0 and 31 | 20 to 35 ns | 21.8 ns (ff_hot) to 31.7 ns (ss_cold) | extracted pzc and amp, `network` |
| Zero at code 0 and 31 over the pad pole | at most 0.70, at least 1.30 | 0.63 (ss_cold), 1.47 (ff_hot) | extracted pzc and amp, `network` |
| Attenuation at code 16 | 10 to 14 | 11.8 | extracted pzc and amp, `network` |
| Stability, amplifier and auto-zero loops | at least 45 deg | 57.3 deg (ff_hot) | extracted amp, `stability` |
| Counting at 1 Mcps | at least 75 % | 86.7 % (ss_cold) | model, `model` |
| Stretch: counting at 2 Mcps | at least 70 % | 73.4 % (ss_cold) | model, `model` |
| Model against transistors, compensated recovery | within 15 % | 6.5 % (ff_hot) | model and extracted pzc and amp, `model` |
| Logic bench around the model, reset test, sequence | 0 | 0, 0, 0 | `logic` |
| Stock flow: routing, setup and hold at slow and fast | 0 violations, no negative slack | 0; 9.46, 0.28, 9.78, 0.12 ns | `flow` |
| Comparator headroom, counting, auto-zero and CAL (project row) | at least 50 mV | 56.8 mV (ss_cold), 73.6 mV (ff_hot), 99.4 mV (tt) | extracted pzc and amp, `headroom` |
| Decision residual against its design budget (project row) | within 0.35 mV, 3 sigma | -0.29 to +0.34 mV (ff_hot), met with 6 uV to spare | extracted pzc and amp with mismatch, `decision` |
| Noise at the decision (project row) | at most 0.3 mV, 3 sigma | 0.90 (ss_cold) to 1.18 mV (ff_hot), an estimate from `.noise`, missed and listed | extracted pzc and amp, `decision` |

The drawn blocks have their own configurations, which end SIGNOFF PASS: `signoff/pzc.toml` holds
the fast pole on the extracted network alone (21.7 to 31.6 ns), and `signoff/amp.toml` the phase
margin of the extracted amplifier loop (57.3 deg at ff_hot, 67.2 at tt, 75.0 at ss_cold). Both
are clean in the kit's KLayout DRC and match in LVS, and `signoff/pzc.toml` plants a layout
fault, a missing via between the bit switches and X, which LVS catches.

The comparator's first stage has no cascodes. With them, the pair, cascode and load needed
more than the 0.61 V between the tail node and VSS at ff_hot, and the stage ran in triode.
Without them, every device of the first stage keeps at least 50 mV over its vdsat at every
sign-off corner and at the five crossings of `doc/crossings.md`, in counting, auto-zero and
CAL. The `headroom` bench probes the comparator's first stage and auto-zero stage. It cannot
probe the amplifier, whose extracted devices have no names, so the amplifier's devices were
checked once on its schematic outside CI (at least 56 mV, xm1 at ff_hot), before the
comparator's change, which does not touch it.

The `frontend` bench splits the worst delay where OUTA crosses VTH. At ss_cold the worst
avalanche comes 1.0 us after the previous one, and the sign-off run splits it into 4.05 ns
from the trigger to OUTA crossing VTH (pad, network and amplifier) and 1.76 ns from there to
OUT. The same design took 5.55 ns at ss_cold on the schematic (one `frontend` run outside CI),
so the aim of at most 5.0 ns on the schematic, which leaves 1 ns for extraction and mismatch,
is not reached. The amplifier's share is the larger one.

The threshold row misses at ff_hot and stands on the pending list. The comparator gives most
of the spread: while counting it trips 0.80 mV sigma from balance at ff_hot, against the
0.35 mV of the plan, and most of that comes from its NMOS loads. Loads of four times the area
cut it to 0.68 mV but cost 0.19 ns, which the timing row cannot spare. The amplifier's replica
drift (+0.8 mV at OUTA) lowers the ff_hot mean by about 6 mV. At ss_cold the upper end,
134.6 mV, is 0.4 mV inside the bound. ngspice draws mismatch in netlist order, so the
extracted and schematic runs draw other offsets for the comparator with the same seeds, and
the schematic's pass at ff_hot before was a kinder draw. The runs are in `doc/failures.md`.

The noise at the decision, 0.90 to 1.18 mV at 3 sigma (an estimate from `.noise`), is over
the 0.3 mV row and stands on the pending list. Most of it is the amplifier's tail current
noise: a per-device breakdown, in `doc/failures.md`, puts 39 to 46 % of it in the tail bias. The calibration row still closes with room,
because the worst zero error is 12.1 %.

| pzc | amp_ota | amp_feedback |
|---|---|---|
| ![pzc layout](doc/layout_pzc.png) | ![amp_ota layout](doc/layout_amp_ota.png) | ![amp_feedback layout](doc/layout_amp_feedback.png) |

The layout pictures are drawn by `layout/picture.py` (`make pictures`) from the GDS that
`layout/draw.py` writes.

![Calibration from reset, then a burst, at tt](doc/frontend_tt.png)

The plot is drawn by `tools/plot_frontend.py` from the table that the `frontend` bench writes
(extracted pzc and amp, tt, from the sign-off run above). The trim code ends at 9 and every avalanche of
the burst gives one pulse; the extra pulses before `done` are the comparator's response to
auto-zero and CAL, which the logic ignores.

## Running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Verilator, Icarus
Verilog, Python 3, KLayout's Python module (`$PYTHON_EXE`, or `python3`), the stock OpenROAD
flow under `$FLOW_HOME`, and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification; its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`.

On a fresh machine, these two commands do all of the set-up themselves:

```
make tt      # the whole circuit at the typical corner: calibration from reset, then a burst
make test    # unit tests, logic tests, then signoff run on every configuration, and the pending list
```

Both draw the layouts first (`make layout`, which runs `layout/draw.py` into `build/gds/`).
`make test` is what CI runs (`.ci/run`). A single bench at one corner, while designing:
`signoff sim signoff/quench.toml BENCH --corner tt`, and `--schematic` to simulate the drawn
blocks from their schematics.

The design review of the plan, with the test that covers each finding, is in
`doc/design_review.rst`, the failures met while designing are in `doc/failures.md`, and the
runs at the crossings of the corner ranges are in `doc/crossings.md`. The model is described in
`model/README.md`.
