# quench

quench is a photon-counting front end on IHP SG13G2. It takes the sense pad of a passively
quenched SPAD and gives one clean digital pulse per avalanche. The pad recovers with a time
constant near 1 us, yet two avalanches 200 ns apart are resolved, because an on-chip zero
cancels the pad's recovery pole. The zero is a 5-bit capacitor array that the calibration
logic trims at start-up by a successive-approximation search, one decision per avalanche.
The circuits are hand-written SPICE on the kit's sg13_lv devices, for 1.08 to 1.32 V and
-20 to 85 C.

The datasheet, with the pins, operating conditions and typical curves, is `doc/datasheet.md`.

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
| `pzc` | `ip/pzc.spice` | RZ (rhigh) in parallel with C0 (seven units) and a binary array of 31 cap_cmim units from the pad to X, bottom plates steered to X or VSS. Each bit has a twin from its bottom plate to X that stands in for it when off, so the load on X and the fast pole hold over code. RP (rppd) and CP (four 2.44 pF units) from X to VCM. Drawn. |
| `amp` | `ip/amp.spice` | Gain of 2: `amp_ota` (`ip/amp_ota.spice`), a two-stage Miller OTA with a PMOS pair in its own well on VDD, a replica-biased second stage and an NMOS follower on OUT, and `amp_feedback` (`ip/amp_feedback.spice`), the rppd divider to VCM with its lead capacitor. Both leaves are drawn. |
| `comp` | `ip/comp.spice` | PMOS preamplifier with an auxiliary pair on two hold capacitors, a gain resistor switched in while counting and a cross-coupled pair switched in for auto-zero and CAL, an auto-zero gain stage, hysteresis on the falling trip point, 5 pF on VTH, and an inverter chain. |
| `inj` | `ip/inj.spice` | Two 0.25 pF units on the pad, each driven by its own inverter. |
| `bias` | `ip/bias.spice` | NMOS mirror of the 10 uA bench current to the amplifier and comparator. |
| `core` | `ip/core.spice` | The analog top, with kit standard-cell buffers on every digital input. |
| `pzcal` | `rtl/pzcal.sv` | Calibration controller, run in transistor benches through d_cosim and Verilator. |

The bench parts are in `bench/`: the SPAD model with its avalanche trigger and 100 uA hold
current, RQ and the kit's bond pad (`spad.spice`), the references with their source
impedances (`sources.spice`), and the logic with its clock and reset (`logic.spice`).

## Results

The figures below come from the clean-clone CI run of commit ee6d7b1 on 2026-12-23
(`.ci/run` with an empty HOME, 45.9 min on 8 cores of which another run took three for its
first 12 minutes, exit 0), read from the `report.json` and `spec/values.csv` of `signoff run
signoff/quench.toml` there. pzc, amp_ota and amp_feedback are simulated from their
extracted layouts (Magic, capacitance only) in every bench, and the comparator, injector, bias
and standard cells from their schematics. The worst corner is given, with mismatch where the
row asks for it. The next commit, d3a1b99, names the decision-noise attempts as files
(`doc/attempts/`), draws the datasheet curves from the sign-off run and changes documents.
Its own clean-clone CI run (41.7 min, exit 0) gave every figure of `spec/values.csv`
unchanged. Later commits change only documents.

| Row | Limit | Result | Source |
|---|---|---|---|
| Function, typical and every corner | 0 miscounted avalanches | 0 at tt, ss_cold and ff_hot | extracted pzc and amp, `frontend` |
| Pairs, avalanches 200 ns apart | 2 pulses | 2 at every corner | extracted pzc and amp, `frontend` |
| Pairs, test charges 200 ns apart | under 5 % | 0.19 % (ff_hot) | extracted pzc and amp, `frontend` |
| Stretch: pairs at 100 ns | 2 pulses, under 5 % | 1 pulse at ss_cold (missed), 2.4 % (ss_cold) | extracted pzc and amp, `frontend` |
| Timing, avalanche to output edge | under 6 ns | 5.60 ns (ss_cold), 4.36 ns (tt), 3.84 ns (ff_hot) | extracted pzc and amp, `frontend` |
| Calibration, RQ CD 0.7 and 1.3, 5 samples | zero within 35 % | 11.9 % worst (ss_cold, RQ CD 0.7) | extracted pzc and amp with mismatch, `calibrate` |
| Calibration time | under 20 us | 17.1 us worst | extracted pzc and amp with mismatch, `calibrate` |
| Calibration, reset 0.1, 0.45, 0.48 us after an avalanche | 35 %, 20 us | 1.3 %, 18.6 us (tt) | extracted pzc and amp, `calibrate` |
| Decision, 20 samples | within 1.2 mV, 3 sigma | -0.28 to +0.35 mV (ff_hot) | extracted pzc and amp with mismatch, `decision` |
| Threshold at mid code, 20 samples | 65 to 135 mV, 3 sigma | 79.2 to 128.2 mV (tt), 89.2 to 134.2 mV (ss_cold), 66.3 to 123.1 mV (ff_hot); met by 0.8 mV, its thin margin listed | extracted pzc and amp with mismatch, `threshold` |
| Power at 1.2 V, 27 C, tt | under 3.5 mA | 2.31 mA | extracted pzc and amp, `power` |
| Fast pole at codes 0 and 31 | 20 to 35 ns | 21.9 ns (ff_hot) to 31.6 ns (ss_cold) | extracted pzc and amp, `network` |
| Zero at code 0 and 31 over the pad pole | at most 0.70, at least 1.30 | 0.63 (ss_cold), 1.47 (ff_hot) | extracted pzc and amp, `network` |
| Attenuation at code 16 | 10 to 14 | 11.8 | extracted pzc and amp, `network` |
| Stability, amplifier and auto-zero loops | at least 45 deg | 54.4 deg (ff_hot) | extracted amp, `stability` |
| Counting at 1 Mcps, RQ CD 0.7, 1.0 and 1.3 at the codes the logic finds | at least 75 % | 82.0 % (ss_cold) | model, `model` |
| Stretch: counting at 2 Mcps, the same | at least 70 % | 66.5 % (ss_cold, missed), 80.1 % (tt), 88.0 % (ff_hot) | model, `model` |
| Model against transistors, compensated recovery | within 15 % | 7.9 % (ff_hot) | model and extracted pzc and amp, `model` |
| Logic bench around the model, reset test, sequence | 0 | 0, 0, 0 | `logic` |
| Stock flow: routing, setup and hold at slow and fast | 0 violations, no negative slack | 0; 9.41, 0.28, 9.76, 0.12 ns | `flow` |
| Calibration yield, 1000 trials at each RQ CD 0.7, 1.0 and 1.3 (project row) | at least 99.7 % within 35 % by 20 us | 99.97 % (tt), 100 % (ss_cold, ff_hot) | model with the decision bench's offset and noise, `model` |
| Model against transistors, OUTA residue 400 ns after an avalanche 8 codes off the compensating one (project row) | within 15 % | 1.7 % (ff_hot) | model and extracted pzc and amp, `model` |
| Comparator headroom, counting, auto-zero and CAL (project row) | at least 50 mV | 56.8 mV (ss_cold), 72.8 mV (ff_hot), 92.4 mV (tt) | extracted pzc and amp, `headroom` |
| Decision residual against its design budget (project row) | within 0.35 mV, 3 sigma | -0.28 to +0.35 mV (ff_hot), met with 3 uV to spare | extracted pzc and amp with mismatch, `decision` |
| Noise at the decision (project row) | at most 0.3 mV, 3 sigma | 0.83 (ss_cold), 0.94 (tt) and 1.16 mV (ff_hot), an estimate from `.noise`, missed, listed and recorded as out of reach | extracted pzc and amp, `decision` |

The drawn blocks have their own configurations, which end SIGNOFF PASS: `signoff/pzc.toml` holds
the fast pole on the extracted network alone (21.8 to 31.5 ns), and `signoff/amp.toml` the phase
margin of the extracted amplifier loop (54.4 deg at ff_hot, worst; up to 73.0 deg), in the same CI run. Both
are clean in the kit's KLayout DRC and match in LVS, and `signoff/pzc.toml` plants a layout
fault, a missing via between the bit switches and X, which LVS catches. `signoff/quench.toml`
plants three more, each caught in that CI run: the watchdog auto-zero leaving the edge-capture
flop armed (`logic_sequence`), the comparator's hysteresis source sized like its tail, which
the model's counting row catches through the extracted hysteresis (`counting`), and the
auto-zero stage's hold reference resistor with the digits of its length swapped (`headroom`).
They are listed in `doc/design_review.rst`.

The comparator's first stage has no cascodes. With them, the pair, cascode and load needed
more than the 0.61 V between the tail node and VSS at ff_hot, and the stage ran in triode.
Without them, every device of the first stage keeps at least 50 mV over its vdsat at every
sign-off corner, in counting, auto-zero and CAL. At one crossing of `doc/crossings.md`, fast
and hot at 1.08 V, its pair device on OUTA keeps 48 mV while counting, since VTH rose to
13.1 mV; that stands on the pending list. The `headroom` bench probes the comparator's first
stage and auto-zero stage. It cannot probe the amplifier, whose extracted devices have no
names, so the amplifier's devices were checked on its schematic outside CI, with a copy of the
bench that lists them: at least 90 mV at every sign-off corner at rest (the mirror loads at
ff_hot), the pair 158 mV at ff_hot and the tail 182 mV at ss_cold.

The amplifier's pair sits in an n-well on VDD. With the well on the tail, the avalanche step
on X lifted the well and kicked n2 through the pair's drain-to-well junction, and OUTA first
dipped by 5 to 10 mV. Without the kick the worst delay at ss_cold fell from 5.81 to 5.17 ns
(the clean-clone CI run of commit 4ad8d71 against a sign-off run of the working tree before
commit e35b077, both with VTH 11.3 mV above VCM), and the pair's gate-to-well capacitance on X is
taken out of CP. Without the kick OUTA also rises further for the same pad step, so the
threshold fell by 10 to 16 mV, and VTH was set again, to 13.1 mV above VCM, which centres the
threshold over the corners. That costs delay, because the worst avalanche, 1.0 us after the
previous one, crosses the higher VTH later: the `frontend` bench splits the 5.60 ns at ss_cold
into 3.81 ns from the trigger to OUTA crossing VTH and 1.79 ns from there to OUT. On the
schematic the same design took 5.31 ns at ss_cold (one `frontend` run of commit 53fe141 with
`--schematic`, outside CI). The aim of at most 5.0 ns on the schematic,
which leaves 1 ns for extraction and mismatch, is not reached.

The threshold row is met, 66.3 to 134.2 mV at 3 sigma over the three corners, but by only
0.8 mV at the ss_cold upper end and 1.3 mV at the ff_hot lower end, which leaves nothing for
the comparator's own layout; that margin is on the pending list (`threshold_margin`). The
comparator gives most of the spread: while counting it trips 0.80 mV sigma from balance at
ff_hot, against the 0.35 mV of the plan, most of it from its NMOS loads. Loads of four times
the area cut it to 0.68 mV but cost 0.19 ns. The runs are in `doc/failures.md`.

The noise at the decision, 0.83 to 1.16 mV at 3 sigma (an estimate from `.noise`), is over
the 0.3 mV row and stands on the pending list. A per-device breakdown, in `doc/failures.md`,
puts 33 to 42 % of it in the amplifier's tail bias (scratch `.noise` runs outside CI, extracted
pzc and amp). Three attempts are recorded in `doc/attempts/`: a filter on the tail gate gives
0.76 mV at tt, and even a noiseless tail leaves 0.73 mV, so the row needs a narrower noise
bandwidth at the decision (the capacitance switched onto the preamplifier outputs while CAL is
high, not built). The row names the three records as out of reach. The transient benches are
noiseless, so the calibration's margin against this noise is shown on the model. The model
bench draws the decision bench four times under mismatch at each corner, gives the model their
rms offset (0.08 to 0.12 mV) and noise (0.26 to 0.37 mV), and runs the logic's own search 1000
times at each RQ CD with its own offset, noise and reset phase per trial. 99.97 % (tt) to 100 %
of the trials trim within 35 % by 20 us, and the worst of all 9000 ends 38 % off at tt.

The stretch row for counting at 2 Mcps is now missed at ss_cold (66.5 %), because the counting
rows run at the code that the logic finds at RQ CD 0.7, 1.0 and 1.3 and take the lowest. At the
ideal code with the nominal SPAD the earlier runs gave 72.7 %.

| pzc | amp_ota | amp_feedback |
|---|---|---|
| ![pzc layout](doc/layout_pzc.png) | ![amp_ota layout](doc/layout_amp_ota.png) | ![amp_feedback layout](doc/layout_amp_feedback.png) |

The layout pictures are drawn by `layout/picture.py` (`make pictures`) from the GDS that
`layout/draw.py` writes.

![Calibration from reset, then a burst, at tt](doc/frontend_tt.png)

The plot is drawn by `tools/plot_frontend.py` from the table that the `frontend` bench writes
(extracted pzc and amp, tt, from the CI run above). The trim code ends at 9 and every avalanche of
the burst gives one pulse. The extra pulses before `done` are the comparator's response to
auto-zero and CAL, which the logic ignores. The datasheet's other curves are drawn by
`make datasheet` from the sign-off run.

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
`make test` is what CI runs (`.ci/run`). After `make test`, `make datasheet` draws the datasheet's curves from its
sign-off run. A single bench at one corner, while designing:
`signoff sim signoff/quench.toml BENCH --corner tt`, and `--schematic` to simulate the drawn
blocks from their schematics.

The design review of the plan, with the test that covers each finding, is in
`doc/design_review.rst`, the failures met while designing are in `doc/failures.md`, and the
runs at the crossings of the corner ranges are in `doc/crossings.md`. The model is described in
`model/README.md`.
