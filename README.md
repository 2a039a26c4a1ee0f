# quench

quench is a photon-counting front end on IHP SG13G2. It takes the sense pad of a passively
quenched SPAD and gives one clean digital pulse per avalanche. The pad recovers with a time
constant near 1 us, yet two avalanches 200 ns apart are resolved with nominal devices at
every corner, because an on-chip zero cancels the pad's recovery pole. The zero is a 5-bit
capacitor array that the calibration logic trims at start-up by a successive-approximation
search, one decision per avalanche. The circuits are hand-written SPICE on the kit's sg13_lv
devices, for 1.08 to 1.32 V and -20 to 85 C.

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
| `comp` | `ip/comp.spice` | PMOS preamplifier with a neutralised input pair, an auxiliary pair on two 4 pF hold capacitors, a gain resistor switched in while counting and a cross-coupled pair switched in for auto-zero and CAL, an auto-zero gain stage, a 10 pF decision filter across the preamplifier outputs while CAL is high, hysteresis on the falling trip point (held off while the auxiliary pair is steered in), 5 pF from VTH to VCM, and an inverter chain. Not drawn. |
| `decap` | `ip/decap.spice` | 47 to 50 pF of NMOS gate between VDD and VSS in series with 5 to 6 Ohm of rppd, which damps the core's rails against the bond wires. Not drawn. |
| `inj` | `ip/inj.spice` | Two 0.25 pF units on the pad, each driven by its own inverter. |
| `bias` | `ip/bias.spice` | NMOS mirror of the 10 uA bench current to the amplifier and comparator. |
| `core` | `ip/core.spice` | The analog top, with kit standard-cell buffers on every digital input. |
| `pzcal` | `rtl/pzcal.sv` | Calibration controller, run in transistor benches through d_cosim and Verilator. It holds the comparator in auto-zero while in reset. |

The bench parts are in `bench/`: the SPAD model with its avalanche trigger and 100 uA hold
current, RQ and the kit's bond pad (`spad.spice`), the references with their source
impedances (`sources.spice`), the logic with its clock and reset (`logic.spice`), and the
bond wires from the board supply to the chip's rails, 1 nH and 0.2 Ohm on each of VDD and
VSS (`supply.spice`). The frontend bench runs the core behind the bond wires, with the
references and the SPAD on the board ground.

## Results

The figures below come from the clean-clone CI run of commit 9ff0366 on 2026-12-25 (`.ci/run`
with an empty HOME, 31.9 min on 8 cores with nothing else of this project running, exit 0),
read from the `report.json` and `spec/values.csv` of `signoff run signoff/quench.toml`
there. pzc, amp_ota and amp_feedback are simulated from their extracted layouts (Magic,
capacitance only) in every bench. The comparator, decoupling, injector, bias and standard cells
are simulated from their schematics, the comparator with estimated wires on D1, D2 and its holds,
and the wires between the blocks (PAD, X, INN, the amplifier output, OUTA and the bias lines) are
estimates too. The worst corner is given, with mismatch where the row asks for it.

| Row | Limit | Result | Source |
|---|---|---|---|
| Function, typical and every corner | 0 miscounted avalanches | 0 at tt, ss_cold and ff_hot | `frontend` |
| Pairs, avalanches 200 ns apart | 2 pulses | 2 at every corner with nominal devices. At ss_cold some mismatch samples lose the second. | `frontend` |
| Pairs, test charges 200 ns apart | under 5 % | 0.94 % (tt) | `frontend` |
| Stretch: pairs at 100 ns | 2 pulses, under 5 % | 1 pulse at ss_cold (missed), 2.61 % (ss_cold) | `frontend` |
| Timing, avalanche to output edge | under 6 ns | 5.78 ns (ss_cold), 4.70 ns (tt), 4.11 ns (ff_hot) | `frontend` |
| Calibration, RQ CD 0.7 and 1.3, 5 samples | zero within 35 % | 12.1 % worst (ss_cold, RQ CD 0.7, sample 5, at the array's fastest code) | `calibrate`, with mismatch |
| Calibration time | under 20 us | 17.1 us worst | `calibrate`, with mismatch |
| Calibration, reset 0.1, 0.45, 0.48 us after an avalanche | 35 %, 20 us | 1.5 %, 18.6 us (tt) | `calibrate` |
| Decision, 20 samples | within 1.2 mV, 3 sigma | -0.49 to +0.18 mV (ff_hot), -0.15 to +0.35 mV (ss_cold), -0.28 to +0.27 mV (tt) | `decision`, with mismatch |
| Threshold at mid code, 20 samples | 65 to 135 mV, 3 sigma | 80.4 to 123.6 mV (tt), 88.8 to 127.8 mV (ss_cold), 68.7 to 120.7 mV (ff_hot) | `threshold`, with mismatch |
| Power at 1.2 V, 27 C, tt | under 3.5 mA | 2.38 mA | `power` |
| Fast pole at codes 0 and 31 | 20 to 35 ns | 21.9 ns (ff_hot) to 31.6 ns (ss_cold) | `network` |
| Zero at code 0 and 31 over the pad pole | at most 0.70, at least 1.30 | 0.63 (ss_cold), 1.47 (ff_hot) | `network` |
| Attenuation at code 16 | 10 to 14 | 11.87 | `network` |
| Stability, amplifier and auto-zero loops | at least 45 deg | 54.7 deg (ff_hot) | `stability` |
| Counting at 1 Mcps, RQ CD 0.7, 1.0 and 1.3 at the codes the logic finds | at least 75 % | 82.8 % (ss_cold, RQ CD 0.7) | model, `model` |
| Stretch: counting at 2 Mcps, the same | at least 70 % | 67.9 % (ss_cold, RQ CD 0.7, missed), 82.5 % (tt), 89.9 % (ff_hot) | model, `model` |
| Model against transistors, compensated recovery | within 15 % | 7.9 % (ff_hot) | model and transistors, `model` |
| Logic bench around the model, reset test, sequence | 0 | 0, 0, 0 | `logic` |
| Stock flow: routing, setup and hold at slow and fast | 0 violations, no negative slack | 0; 9.40, 0.29, 9.76, 0.12 ns | `flow` |
| Calibration yield, 1000 trials at each RQ CD 0.7, 1.0 and 1.3 (project row) | at least 99.7 % within 35 % by 20 us | 100 % (tt), 100 % (ss_cold), 100 % (ff_hot) | model with the offset and noise of 20 `decision` draws, `yield` |
| Model against transistors, OUTA residue 400 ns after an avalanche 8 codes off the compensating one (project row) | within 15 % | 4.1 % (ff_hot) | model and transistors, `model` |
| Comparator headroom, counting, auto-zero and CAL (project row) | at least 50 mV | 52.1 mV (ss_cold), 71.0 mV (ff_hot), 91.9 mV (tt) | `headroom` |
| Decision residual against its design budget (project row) | within 0.35 mV, 3 sigma | -0.49 to +0.18 mV (ff_hot) and +0.351 mV (ss_cold), missed and pending; -0.28 to +0.27 mV (tt) | `decision`, with mismatch |
| Noise at the decision (project row) | at most 0.3 mV, 3 sigma | 0.22 mV (ss_cold), 0.22 mV (ff_hot), 0.20 mV (tt) | `decision`, an estimate from `.noise` |
| Auto-zero range, VTH 5 mV either side of its level (project row) | D1 - D2 within 1 mV | 0.45 mV (ff_hot), 0.43 mV (ss_cold), 0.25 mV (tt) | `az_range` |

The drawn blocks have their own configurations, which end SIGNOFF PASS in the same CI run:
`signoff/pzc.toml` holds the fast pole on the extracted network alone (21.8 to 31.5 ns), and
`signoff/amp.toml` the phase margin of the extracted amplifier loop (54.7 deg at ff_hot, worst;
up to 73.4 deg). Both are clean in the kit's KLayout DRC and match in LVS, and
`signoff/pzc.toml` plants a layout fault, a missing via between the bit switches and X, which
LVS catches. `signoff/quench.toml` plants three more, each caught in that CI run: the watchdog
auto-zero leaving the edge-capture flop armed (`logic_sequence`), the comparator's hysteresis
source sized like its tail, which the model's counting row catches through the extracted
hysteresis (`counting`, 0.02 % at ff_hot), and the auto-zero stage's hold reference resistor
with the digits of its length swapped (`headroom`, -60.4 mV at ss_cold). They are listed in
`doc/design_review.rst`.

### Open items

`signoff run signoff/quench.toml` ends SIGNOFF OPEN. What is open is in `signoff/pending`,
which CI prints:

- `decision_budget`: the residual after auto-zero reaches -0.49 mV at ff_hot and +0.351 mV at
  ss_cold against the 0.35 mV the calibration is designed to. Its mean at ff_hot is -0.16 mV, mostly the
  decision filter's lag on the steep tail of the bench's code 8, and its spread is the
  auto-zero stage's offset against the second stage's over a CAL gain of 22. The calibration
  still holds: the yield row draws this offset and noise and trims every trial.
- `threshold_margin`, `timing_margin`: the threshold and timing rows are met, but not with the
  room that the comparator's layout needs (3-sigma bounds within 72 to 128 mV, at most
  4.8 ns). The timing aim needs a threshold that follows the code, not built yet: at ss_cold
  the trimmed code attenuates the edge about 26 times, so OUTA rises slowly through VTH.
  The three timing attempts and three threshold attempts are in `doc/attempts/`; none reached
  its aim.
- `pair_margin`: the 200 ns pair is counted at every corner with nominal devices, but at
  ss_cold its second avalanche peaks only 1.48 mV over VTH at OUTA, less than two sigmas of
  the offset there, so samples under mismatch do lose it at the code that calibration
  finds. The cause is the same as the timing's.
- `headroom_margin`: the comparator's auto-zero stage keeps 52.1 mV over its vdsat at ss_cold,
  only 2.1 mV over the 50 mV rule, with nothing left for its layout.
- `crossings`: at two crossings of the corner ranges, ff_hot at 1.08 V and ff_hot with wcs
  passives, the comparator's pair keeps 47.8 mV over its vdsat and the auto-zero null reaches
  1.16 mV (`doc/crossings.md`).
- `comp`: the comparator is not drawn yet.

The `headroom` row probes the comparator's first stage and auto-zero stage only. The drawn
amplifier's extracted devices have no names, so CI does not check the amplifier. A copy of the
`headroom` bench that probes the amplifier's eleven devices instead, run on the schematic at the
three corners in the counting state after its 200 ns of auto-zero (commit a9d8d07, `signoff sim
--schematic` with the copy in a configuration under `build/`, outside CI), gave at least 90 mV
over vdsat: the mirror loads 90 mV at ff_hot, the
pair 158 mV at ff_hot and the tail 182 mV at ss_cold.

The stretch rows are missed at ss_cold. The 100 ns pair gives one pulse there, since its second
avalanche peaks 1.27 mV under VTH at OUTA. The 2 Mcps count is lowest at RQ CD 0.7, where
the logic finds code 0, the fastest zero. There the network's fast path is weakest (the edge at
X is 0.025 of the pad step at code 0 against 0.040 at code 4, from the `model` bench's parameters at
ss_cold in the CI run above), so with the comparator's fixed threshold at OUTA an avalanche must be about 1.6
times as large to count, and arrivals on a pad that has not recovered from the one before are
lost.

The CI run above took 31.9 minutes on 8 cores: 26.5 minutes of quench's spec check, 3.9 of its
planted faults and under 2 for the build, the tests and the two drawn blocks, 1.9 minutes over
the aim of about 30 minutes for the whole of CI. The clean-clone CI run of commit f6d3d75, which
changes only documents and comments after it, took 33.3 minutes (spec check 27.8, planted faults
3.9) with the same values in every row. The clean-clone CI run of commit a1a52fa
took 42.9 minutes (spec check 37.1, planted faults 4.0). Four changes since then took the time
down without dropping a run:

- The `decision` bench centres its search on a prediction of the flip from its first run, with
  the old bisection over +-5 mV kept as its fallback: 5.9 transient runs a draw instead of 7.1.
  Its offsets moved by at most 15.6 uV, within the search's 19.5 uV, and the rows' 3-sigma
  bounds by at most 7 uV (against the clean-clone CI run of commit a1a52fa).
- The `yield` bench's 20 draws at each corner, the same draws as the `decision` bench's, end
  that search at 78.2 uV, in 4.0 runs a draw. The sign-off tool runs each bench apart and
  gives no bench another's figures, so the draws are made twice.
- A `threshold` run that does not count stops once OUTA is under VTH 50 ns after the trigger,
  instead of at 400 ns. Every threshold value stayed the same.
- The logic's 10 MHz bench clock is a digital oscillator, so the solver no longer steps through
  its ramps. A `calibrate` run takes 0.85 times the time, with the same codes and zero errors and
  calibration times 0.5 ns shorter.

The wall times of the spec check's runs add up to 202 minutes, against 268 in the run of commit
a1a52fa: `calibrate` 56.3 (78.0), `decision` 49.5 (61.1), `threshold` 29.4 (39.9), `yield` 27.9
(42.4), `model` 14.1 (15.6) and `frontend` 13.7 (19.2) minutes, each run's time read from its
run folder as the time between its command file and the last write of its log. `yield` and `model` run several
ngspice processes at once inside one run, so their sums are wall times, not processor time. Most
of what is left is the specification's own samples: 33 calibration runs, 60 decision draws and
60 threshold draws.

How the design got here, with the runs behind each change, is in `doc/failures.md`, and the
findings of the design reviews with the test that covers each are in `doc/design_review.rst`.

| pzc | amp_ota | amp_feedback |
|---|---|---|
| ![pzc layout](doc/layout_pzc.png) | ![amp_ota layout](doc/layout_amp_ota.png) | ![amp_feedback layout](doc/layout_amp_feedback.png) |

The layout pictures are drawn by `layout/picture.py` (`make pictures`) from the GDS that
`layout/draw.py` writes.

![Calibration from reset, then a burst, at tt](doc/frontend_tt.png)

The plot is drawn by `tools/plot_frontend.py` from the table that the `frontend` bench writes
(extracted pzc and amp, tt, from the CI run above). The trim code ends at 9 and every avalanche of
the burst gives one pulse. Before `done`, OUT also pulses for the avalanches of the search
and at auto-zero starts and CAL decisions, which the logic ignores. The datasheet's other curves are drawn by
`make datasheet` from the sign-off run.

## Running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog,
Python 3, KLayout's Python module (`$PYTHON_EXE`, or `python3`), the stock OpenROAD flow under
`$FLOW_HOME`, and `signoff`, the sign-off command installed on the machine. `signoff` judges
every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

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
